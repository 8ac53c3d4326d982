* ============================================================================
* decap.spice      Damped supply decoupling, one per supply
* ============================================================================

.subckt decap vdd vss

* MIM plates
xmim0     vdd    vss    cap_cmim w=91.3u l=91.3u $ 12.5 pF, four plates hold the supply between DCO edges
xmim1     vdd    vss    cap_cmim w=91.3u l=91.3u
xmim2     vdd    vss    cap_cmim w=91.3u l=91.3u
xmim3     vdd    vss    cap_cmim w=91.3u l=91.3u

* Damping branch
* The plates alone ring with the bond wires near 500 MHz with a Q of about
* 60, a tenth harmonic of the reference. Four times their capacitance
* through about sqrt(L/C) of series resistance moves the peak below 300 MHz
* and holds it to a Q near 2. The MOS plates sit under the MIM plates.
xr_damp   vdd    damp   vss    rsil w=14u l=5u $ 2.5 ohm of film, 3.1 ohm with its contacts, about sqrt(2 nH / 250 pF)
xmd0      vss    damp   vss    vss  sg13_lv_nmos w=2000u l=2u ng=200 $ 51 pF in inversion, 4000 um2 under one MIM plate
xmd1      vss    damp   vss    vss  sg13_lv_nmos w=2000u l=2u ng=200 $ 2 um long, so the channel adds under 0.1 ohm
xmd2      vss    damp   vss    vss  sg13_lv_nmos w=2000u l=2u ng=200
xmd3      vss    damp   vss    vss  sg13_lv_nmos w=2000u l=2u ng=200

.ends decap
