* ===========================================================================
* gate_driver.spice  break-before-make drivers for the four switches
* ===========================================================================

.include level_shifter.spice

.subckt gate_driver VDD VDDIO VSS PHASE RUN G1 G2 G3 G4

* ---------------------------------------------------------------------------
* Level shifters
* ---------------------------------------------------------------------------

* The shifter's power-up state is OUT low, so without VDD the RUN path holds
* every switch open.
xshift_phase VDD VDDIO VSS PHASE phase_h phase_hb level_shifter
xshift_run   VDD VDDIO VSS RUN   run_h   run_hb  level_shifter

* ---------------------------------------------------------------------------
* Phase requests
* ---------------------------------------------------------------------------

* A shifter output is fast only on its rising edge. Every request is
* therefore withdrawn by a rising input (phase_h, phase_hb or run_hb),
* and the slow falling edges only grant a phase, which waits for the
* break-before-make anyway.

xreq_apa req_a_s run_hb VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ high for phase A
xreq_apb req_a phase_h req_a_s VDDIO sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as pa
xreq_ana req_a run_hb VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ small input load
xreq_anb req_a phase_h VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as na
xreq_bpa req_b_s run_hb VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ high for phase B
xreq_bpb req_b phase_hb req_b_s VDDIO sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as pa
xreq_bna req_b run_hb VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ small input load
xreq_bnb req_b phase_hb VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as na

* ---------------------------------------------------------------------------
* Phase A, S1 and S2
* ---------------------------------------------------------------------------

* S1 and S2 close only once G3 and G4 themselves read low.

xoff_bpa off_b_s G3 VDDIO VDDIO sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series P, rises only with both gates low
xoff_bpb off_b G4 off_b_s VDDIO sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as pa
xoff_bna off_b G3 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ small input load
xoff_bnb off_b G4 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as na

* dead-time delay
xdly_a1n off_b_d1 off_b VSS VSS sg13_hv_nmos w=0.3u l=1.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long channel for delay
xdly_a1p off_b_d1 off_b VDDIO VDDIO sg13_hv_pmos w=0.6u l=1.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ long channel for delay
xdly_a2n off_b_d off_b_d1 VSS VSS sg13_hv_nmos w=0.3u l=1.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long channel for delay
xdly_a2p off_b_d off_b_d1 VDDIO VDDIO sg13_hv_pmos w=0.6u l=1.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ long channel for delay

xen_ana en_a_b req_a en_a_s VSS sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ stacked, so wider
xen_anb en_a_s off_b_d VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ stacked, so wider
xen_apa en_a_b req_a VDDIO VDDIO sg13_hv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ drives one logic input
xen_apb en_a_b off_b_d VDDIO VDDIO sg13_hv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ as pa

* G1 taper
xg1an  g1_m en_a_b VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ load of next stage
xg1ap  g1_m en_a_b VDDIO VDDIO sg13_hv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  $ about 2.5x N for even edges
xg1bn  G1 g1_m VSS VSS sg13_hv_nmos w=12u l=0.6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u  $ 0.34 pF of S1 gate, N pulls S1 on
xg1bp  G1 g1_m VDDIO VDDIO sg13_hv_pmos w=36u l=0.5u ng=5 ad=7.92p as=7.92p pd=45.4u ps=45.4u  $ about 2.5x N for even edges

* G2 taper
xg2an  g2_m1 en_a_b VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ load of next stage
xg2ap  g2_m1 en_a_b VDDIO VDDIO sg13_hv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ about 2.5x N for even edges
xg2bn  g2_m2 g2_m1 VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ load of next stage
xg2bp  g2_m2 g2_m1 VDDIO VDDIO sg13_hv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  $ about 2.5x N for even edges
xg2cn  G2 g2_m2 VSS VSS sg13_hv_nmos w=12u l=0.6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u  $ 0.25 pF of S2 gate
xg2cp  G2 g2_m2 VDDIO VDDIO sg13_hv_pmos w=30u l=0.5u ng=4 ad=5.7p as=7.95p pd=31.52u ps=47.12u  $ about 2.5x N for even edges

* ---------------------------------------------------------------------------
* Phase B, S4 then S3
* ---------------------------------------------------------------------------

* S4 closes once G1 reads high and G2 low. S3 follows only after G4 reads
* high, so bot is already held at VSS when the charge through S3 arrives.
* The sense inverter on G1 is skewed to switch near VDDIO.

xs1sensen g1_on G1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ high threshold
xs1sensep g1_on G1 VDDIO VDDIO sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ ratio to N sets the threshold
xoff_apa off_a_s G2 VDDIO VDDIO sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as off_b
xoff_apb off_a g1_on off_a_s VDDIO sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as pa
xoff_ana off_a G2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ small input load
xoff_anb off_a g1_on VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as na

* dead-time delay
xdly_b1n off_a_d1 off_a VSS VSS sg13_hv_nmos w=0.3u l=1.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long channel for delay
xdly_b1p off_a_d1 off_a VDDIO VDDIO sg13_hv_pmos w=0.6u l=1.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ long channel for delay
xdly_b2n off_a_d off_a_d1 VSS VSS sg13_hv_nmos w=0.3u l=1.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long channel for delay
xdly_b2p off_a_d off_a_d1 VDDIO VDDIO sg13_hv_pmos w=0.6u l=1.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ long channel for delay

xen_bna en_b_b req_b en_b_s VSS sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ stacked, so wider
xen_bnb en_b_s off_a_d VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ stacked, so wider
xen_bpa en_b_b req_b VDDIO VDDIO sg13_hv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ drives one logic input
xen_bpb en_b_b off_a_d VDDIO VDDIO sg13_hv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ as pa

xenbn  en_b en_b_b VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ load of next stage
xenbp  en_b en_b_b VDDIO VDDIO sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ about 2.5x N for even edges

* G4 taper. On the way out S4 stays closed until G3 reads low, so bot is
* still held at VSS while the large S3 gate swing couples into the plates.
xs3sensen g3_off G3 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ low threshold
xs3sensep g3_off G3 VDDIO VDDIO sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ ratio to N sets the threshold
xg4holdna g4_on en_b_b g4hold_s VSS sg13_hv_nmos w=1.6u l=0.6u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  $ stacked, so wider
xg4holdnb g4hold_s g3_off VSS VSS sg13_hv_nmos w=1.6u l=0.6u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  $ stacked, so wider
xg4holdpa g4_on en_b_b VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives one logic input
xg4holdpb g4_on g3_off VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as pa
xg4bn  g4_m g4_on VSS VSS sg13_hv_nmos w=2.5u l=0.6u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ load of next stage
xg4bp  g4_m g4_on VDDIO VDDIO sg13_hv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ about 2.5x N for even edges
xg4cn  G4 g4_m VSS VSS sg13_hv_nmos w=6u l=0.6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 0.15 pF of S4 gate
xg4cp  G4 g4_m VDDIO VDDIO sg13_hv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u  $ about 2.5x N for even edges

* G3 taper
xen3na en3_b en_b en3_s VSS sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ stacked, so wider
xen3nb en3_s G4 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ stacked, so wider
xen3pa en3_b en_b VDDIO VDDIO sg13_hv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ drives one logic input
xen3pb en3_b G4 VDDIO VDDIO sg13_hv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ as pa
xg3an  g3_m1 en3_b VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ load of next stage
xg3ap  g3_m1 en3_b VDDIO VDDIO sg13_hv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ about 2.5x N for even edges
xg3bn  g3_m2 g3_m1 VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ load of next stage
xg3bp  g3_m2 g3_m1 VDDIO VDDIO sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ about 2.5x N for even edges
xg3cn  G3 g3_m2 VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  $ load of next stage
xg3cp  G3 g3_m2 VDDIO VDDIO sg13_hv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ pull-up kept soft to slow the S3 edge

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

cw_phase   phase_h  VSS  3f
cw_phase_b phase_hb VSS  3f
cw_run     run_h    VSS  2f
cw_run_b   run_hb   VSS  4f
cw_req_a   req_a    VSS  2f
cw_req_b   req_b    VSS  2f
cw_en_a    en_a_b   VSS  4f
cw_en_b    en_b_b   VSS  2f
cw_sense_g1 G1      VSS  3f
cw_sense_g2 G2      VSS  2f
cw_sense_g3 G3      VSS  2f
cw_sense_g4 G4      VSS  3f

.ends gate_driver
