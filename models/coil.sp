* Nine-element spiral: Ls and Rs in series, Cs across them, and an oxide
* capacitance into a substrate R||C at each end. Each instance gives the
* geometry behind its values.
*
* Rs is a kit met5 resistor so that it follows the kit's metal corner and
* temperature coefficient. The oxide and substrate elements model the
* spiral's surroundings, not devices, so they are plain R and C.
*
* Defaults: L2, square spiral on met5, 3.5 turns, outer side 263 um, trace
* 20 um, spacing 2 um, trace length 2600 um; modified Wheeler gives
* 3.13 nH. met5 at 27.7 mohm/sq gives 3.6 ohm DC, and crowding in the inner
* turns adds about 10% at 2.44 GHz, so Rs is drawn as 2860 um of 20 um met5
* (3.96 ohm). That is 83% of the loss of a Q of 10; the substrate network
* carries the other 17%. The oxide is 52000 um2 of met5 at about
* 5.3 aF/um2, split over both ends.
.subckt coil a b vss ls=3.13n width=20 length=2860 cs=14f cox=138f rsi=2.3k csi=25f
Ls    a   m    {ls}
Rs    m   b    sky130_fd_pr__res_generic_m5 w={width} l={length}
Cs    a   b    {cs}
Cox1  a   s1   {cox}
Cox2  b   s2   {cox}
Rsi1  s1  vss  {rsi}
Csi1  s1  vss  {csi}
Rsi2  s2  vss  {rsi}
Csi2  s2  vss  {csi}
.ends coil
