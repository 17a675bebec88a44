* ===========================================================================
* bias_mirror.spice  wide-swing cascode bias for the comparator
* ===========================================================================

.subckt bias_mirror VDD VSS IREF EN NBIAS NCAS

* enable inverter
xmi1 enb EN  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmi2 enb EN  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* pin switch
* A platform may leave its 1 uA on in shutdown. The switch opens the pin, so
* that current is not poured into VSS through the clamps below. It sits
* outside the loop and only costs the source some headroom.
xms  IREF  EN    iin  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u ps=4.58u

* reference stack, IREF sunk through the cascode
* The unit (1u/2u) is the device repeated eight times in the preamplifier tail.
xm1  iin   NCAS  refc VSS sg13_lv_nmos w=1u   l=1u   ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
xm2  refc  NBIAS VSS  VSS sg13_lv_nmos w=1u   l=2u   ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u

* gate line filter
* NBIAS carries no DC current, so the resistor only isolates the tail gates from the pin.
xr1  iin   NBIAS VSS  rhigh w=0.5u l=17u b=0
xc1  VSS   NBIAS VSS  VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* cascode bias branch
* The copy has no cascode, so a start with NCAS low still turns the branch on.
xm3  pgate NBIAS VSS  VSS sg13_lv_nmos w=1u   l=2u   ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
xm4  pgate pgate VDD  VDD sg13_lv_pmos w=1u   l=1u   ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
xm5  NCAS  pgate VDD  VDD sg13_lv_pmos w=1u   l=1u   ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
* W/L of 1/8 puts NCAS 0.10 to 0.16 V above the unit's gate (slow to fast)
xm6  NCAS  NCAS  VSS  VSS sg13_lv_nmos w=0.5u l=4u   ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xc2  VSS   NCAS  VSS  VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* shutdown clamps
xm7  NBIAS enb   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm8  NCAS  enb   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm9  pgate EN    VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

.ends bias_mirror
