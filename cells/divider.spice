* ===========================================================================
* divider.spice  switched rhigh feedback divider with feed-forward
* ===========================================================================

.subckt divider VOUT FB VSS EN

* resistor string
* Three equal rhigh units (about 100 k each) so that the 1:2 ratio tracks
* over process and temperature. The switch sits at the grounded end, where
* its gate sees the full VDD-domain swing.
xrtop   VOUT FB   VSS rhigh w=0.5u l=33.8u b=0    ; 100 k, 4 uA at 1.2 V
xrbot1  FB   mid  VSS rhigh w=0.5u l=33.8u b=0    ; 100 k
xrbot2  mid  foot VSS rhigh w=0.5u l=33.8u b=0    ; 100 k

* enable switch
* Wide so that its on-resistance stays near 0.2 % of the lower leg at the
* slow corner; off, it opens the 4 uA path in shutdown.
xmen foot EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=9.16u ps=18.32u ; about 150 ohm at 1.08 V, ss

* feed-forward
* C_top = 2 C_bottom matches the resistor ratio, so FB follows VOUT within
* a nanosecond. The bottom capacitor is sized less the preamplifier gate and
* the bottom-plate share.
xcff  VOUT FB  cap_cmim w=26u l=26u        ; 1.0 pF, top plate on VOUT
xcfb  FB   VSS cap_cmim w=17u l=17u        ; 0.43 pF, with about 70 fF of load it makes 0.5 pF
cw_bp  VOUT VSS 6f                          ; bottom plate of xcff under VOUT routing
cw_fb  FB   VSS 8f                          ; FB route to the core, about 80 um
cw_mid mid  VSS 2f

.ends divider
