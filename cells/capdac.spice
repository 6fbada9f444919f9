* Binary-weighted MIM array

* Unit capacitor
* 1.15 x 1.15 um is 1.3225 um2, just above the MIM.f minimum area of 1.30 um2,
* and 1.15 um clears the MIM.a minimum width of 1.14 um. Plus (Metal3) is the top plate.
.subckt capdac_unit top bottom
xc1 top bottom cap_cmim w=1.15u l=1.15u
.ends capdac_unit

* Binary tree of units
* Every unit is its own instance, so it keeps its own mismatch draw and perimeter.
.subckt capdac_u2 top bottom
xa top bottom capdac_unit
xb top bottom capdac_unit
.ends capdac_u2

.subckt capdac_u4 top bottom
xa top bottom capdac_u2
xb top bottom capdac_u2
.ends capdac_u4

.subckt capdac_u8 top bottom
xa top bottom capdac_u4
xb top bottom capdac_u4
.ends capdac_u8

.subckt capdac_u16 top bottom
xa top bottom capdac_u8
xb top bottom capdac_u8
.ends capdac_u16

.subckt capdac_u32 top bottom
xa top bottom capdac_u16
xb top bottom capdac_u16
.ends capdac_u32

.subckt capdac_u64 top bottom
xa top bottom capdac_u32
xb top bottom capdac_u32
.ends capdac_u64

.subckt capdac_u128 top bottom
xa top bottom capdac_u64
xb top bottom capdac_u64
.ends capdac_u128

.subckt capdac_u256 top bottom
xa top bottom capdac_u128
xb top bottom capdac_u128
.ends capdac_u256

.subckt capdac_u512 top bottom
xa top bottom capdac_u256
xb top bottom capdac_u256
.ends capdac_u512

.subckt capdac top ref b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vss

* Weighted bits
xbit9 top b9 capdac_u512
xbit8 top b8 capdac_u256
xbit7 top b7 capdac_u128
xbit6 top b6 capdac_u64
xbit5 top b5 capdac_u32
xbit4 top b4 capdac_u16
xbit3 top b3 capdac_u8
xbit2 top b2 capdac_u4
xbit1 top b1 capdac_u2
xbit0 top b0 capdac_unit
xdummy top bd capdac_unit

* Reference-side capacitor
* Four 10 x 10 um squares give 0.61 pF (0.55 pF at cap bcs). Its matching to the array does not
* matter, and its ratio to the top plate moves under 1 % across the cap corners, so large squares
* are used instead of units to keep the area and the node count down.
xcref1 ref vss cap_cmim w=10u l=10u
xcref2 ref vss cap_cmim w=10u l=10u
xcref3 ref vss cap_cmim w=10u l=10u
xcref4 ref vss cap_cmim w=10u l=10u

* Wiring estimates
* The top plate runs over the whole array to the comparator, about 40 fF to ground.
xctop top vss cparasitic c=40f
xcref ref vss cparasitic c=10f
.ends capdac
