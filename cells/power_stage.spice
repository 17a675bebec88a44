* ===========================================================================
* power_stage.spice  series-parallel 2:1 switch stage
* ===========================================================================

.subckt power_stage VDDIO VOUT VSS G1 G2 G3 G4

* ---------------------------------------------------------------------------
* Switches
* ---------------------------------------------------------------------------

* S1 and S2 close in phase A (series), S3 and S4 in phase B (parallel)
xs1 top G1 VDDIO VDDIO sg13_hv_pmos w=156u l=0.5u ng=24 ad=29.64p as=31.59p pd=165.1u ps=178.7u  $ 47 ohm at ss, -40 C, VSG 2.7 V
xs2 bot G2 VOUT  VSS   sg13_hv_nmos w=136u l=0.6u ng=20 ad=25.84p as=27.88p pd=143.6u ps=157.8u  $ 47 ohm at VGS 1.5 V with body effect
xs3 top G3 VOUT  VSS   sg13_hv_nmos w=136u l=0.6u ng=20 ad=25.84p as=27.88p pd=143.6u ps=157.8u  $ as S2
xs4 bot G4 VSS   VSS   sg13_hv_nmos w=56u  l=0.6u ng=8  ad=10.64p as=12.74p pd=59.04u ps=73.64u   $ 31 ohm at VGS 2.7 V, what the gate budget leaves

* ---------------------------------------------------------------------------
* Flying capacitor
* ---------------------------------------------------------------------------

xcf1 top bot cap_cmim w=66u l=66u
xcf2 top bot cap_cmim w=66u l=66u
xcf3 top bot cap_cmim w=66u l=66u
xcf4 top bot cap_cmim w=66u l=66u
xcf5 top bot cap_cmim w=66u l=66u
xcf6 top bot cap_cmim w=66u l=66u
xcf7 top bot cap_cmim w=66u l=66u
xcf8 top bot cap_cmim w=66u l=66u

* ---------------------------------------------------------------------------
* Parasitic estimates
* ---------------------------------------------------------------------------

* The kit's cap_cmim carries no bottom-plate capacitance, so it is estimated here.
* The Metal5 bottom plate of each unit (67.2 x 67.2 um with enclosure) sits over
* bare substrate: 4516 um2 x 7.1 aF/um2 plus 269 um x 27.5 aF/um of fringe gives
* 40 fF a unit, 0.32 pF for eight. Metal5 straps to the switches bring it to 0.35 pF.
cw_plate  bot   VSS  0.35p

* power nets, wide straps about 300 um each
cw_top    top   VSS  30f
cw_bot    bot   VSS  30f
cw_out    VOUT  VSS  30f

* gate nets, drivers placed beside their switch
cw_g1     G1    VSS  5f
cw_g2     G2    VSS  5f
cw_g3     G3    VSS  5f
cw_g4     G4    VSS  5f

.ends power_stage
