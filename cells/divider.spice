* ===========================================================================
* divider.spice  switched rhigh feedback divider with feed-forward
* ===========================================================================

.subckt divider VOUT FB VSS EN VDD CHECK

* resistor string
* Three equal rhigh units (about 100 k each) so that the 1:2 ratio tracks
* over process and temperature. The switch sits at the grounded end, where
* its gate sees the full VDD-domain swing. The top unit is cut at one eighth
* of its length, so LOW sits 0.8 V above ground at VOUT = 1.13 V.
xrtop1  VOUT low  VSS rhigh w=2u   l=118.4u b=0   ; 87.5 k
xrtop2  low  fbc  VSS rhigh w=2u   l=16.8u b=0    ; 12.5 k
xrbot1  fbc  mid  VSS rhigh w=2u   l=135.2u b=0   ; 100 k
xrbot2  mid  foot VSS rhigh w=2u   l=135.2u b=0   ; 100 k

* enable switch
* Wide so that its on-resistance stays near 0.2 % of the lower leg at the
* slow corner; off, it opens the 4 uA path in shutdown.
xmen foot EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=9.16u ps=18.32u ; about 150 ohm at 1.08 V, ss

* feed-forward
* C_top = 2 C_bottom matches the resistor ratio, so FBC follows VOUT within
* a nanosecond. The bottom capacitor is sized less the preamplifier gate and
* the bottom-plate share. LOW needs no capacitor of its own, because it sits
* on 11 k between two nodes that already follow VOUT.
xcff  VOUT fbc cap_cmim w=26u l=26u        ; 1.0 pF, top plate on VOUT
xcfb  fbc  VSS cap_cmim w=16.1u l=16.1u    ; 0.39 pF, with the preamplifier gate and the resistor bodies 0.5 pF

* ---------------------------------------------------------------------------
* Trip point select
* ---------------------------------------------------------------------------
* CHECK puts LOW on the comparator for one clock, to ask whether VOUT is
* above about 1.13 V. Both nodes sit near 0.8 V, where the NMOS half has
* little drive at 1.08 V, so the PMOS half is the wider. Only a gate hangs
* on FB, so 10 k of switch settles it in well under a nanosecond.
xinv1 checkb CHECK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xinv2 checkb CHECK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

xsel1 fbc checkb FB  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; FBC when CHECK is low
xsel2 fbc CHECK  FB  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
xsel3 low CHECK  FB  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; LOW when CHECK is high
xsel4 low checkb FB  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u

* wire loads
cw_bp     VOUT   VSS 6f                    ; bottom plate of xcff under VOUT routing
cw_fbc    fbc    VSS 3f
cw_fb     FB     VSS 8f                    ; FB route to the core, about 80 um
cw_low    low    VSS 1f
cw_mid    mid    VSS 2f
cw_checkb checkb VSS 1f

.ends divider
