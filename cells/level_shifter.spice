* ===========================================================================
* level_shifter.spice  VDD to VDDIO cross-coupled level shifter
* ===========================================================================

.subckt level_shifter VDD VDDIO VSS IN OUT OUTB

* ---------------------------------------------------------------------------
* Input inverter, VDD domain
* ---------------------------------------------------------------------------

xinn   inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ drives one HV gate
xinp   inb IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ twice N for equal edges

* ---------------------------------------------------------------------------
* Latch, VDDIO domain
* ---------------------------------------------------------------------------

* The pull-downs see only VDD on their gates (0.2 V overdrive at 1.08 V, cold),
* while the pull-ups see full VDDIO. The pull-ups are kept long and narrow so
* the latch still flips with a sf process at 3.6 V and -40 C.

xpdn   outb_n IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ short for drive, its gate sees VDD only
xpdp   out_n inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ as xpdn
xpun   outb_n out_n VDDIO VDDIO sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak, still flips with pull-ups 4x stronger
xpup   out_n outb_n VDDIO VDDIO sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as xpun

* Power-up state. With VDD absent both pull-downs are off. The MOS capacitors
* lift outb_n with VDDIO and hold out_n at VSS, so OUT settles low.

xcup   VDDIO outb_n VDDIO VDDIO sg13_hv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ about 9 fF to VDDIO
xcdn   VSS out_n VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ about 9 fF to VSS

* ---------------------------------------------------------------------------
* Output inverters
* ---------------------------------------------------------------------------

* Each output is taken from the node that an NMOS pulls down, so both edges
* follow a strong pull-down and neither waits for a weak pull-up.

xoutn  OUT outb_n VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ drives two logic gates
xoutp  OUT outb_n VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ twice N
xoutbn OUTB out_n VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xoutn
xoutbp OUTB out_n VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as xoutp

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

cw_inb   inb     VSS  2f
cw_out   out_n   VSS  2f
cw_outb  outb_n  VSS  2f

.ends level_shifter
