* ============================================================================
* package.spice      Bond wire and pad of one supply or ground pin
* ============================================================================

* A 1 mm gold bond wire of 25 um and an 80 um pad, with the ESD clamp's
* capacitance, from the board's plane to the pin on chip. Every supply and
* ground of the IP has its own.
.subckt package_pin board chip
rwire     board  wire   0.1        $ 1 mm of 25 um gold and the package trace
lwire     wire   chip   1n         $ 1 nH a mm of bond wire
cpad      chip   0      0.2p       $ pad and ESD clamp to the package plane
.ends package_pin
