* ===========================================================================
* comparator_core.spice  preamplifier, latch, bias and decision clock
* ===========================================================================

.include bias_mirror.spice
.include preamp.spice
.include strongarm.spice

.subckt comparator_core VDD VSS GCLK EN VREF FB IREF DEC CLKD

* bias
xbias  VDD VSS IREF EN nbias ncas bias_mirror

* preamplifier, OUT rises when FB is below VREF
xpre   VDD VSS VREF FB nbias ncas out outref preamp

* decision latch
xlatch VDD VSS GCLK out outref DEC strongarm

* ---------------------------------------------------------------------------
* Replica latch for CLKD
* ---------------------------------------------------------------------------

* A copy of the latch core with both inputs on NCAS, near the latch common mode. The
* right-hand input device is half width, so the replica always resolves the same way.
* The input pair is twice the latch's, because the drawn replica carries about 5 fF of
* wiring on each internal node and must still decide in step with the latch.
xr0  rtail GCLK VSS   VSS sg13_lv_nmos w=2u   l=0.13u ng=2 ad=0.29p  as=0.58p  pd=2.58u ps=5.16u
xr1  rdp   ncas rtail VSS sg13_lv_nmos w=0.8u l=0.4u  ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xr2  rdn   ncas rtail VSS sg13_lv_nmos w=0.4u l=0.4u  ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
xr3  routm routp rdp  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xr4  routp routm rdn  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xr5  routm routp VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xr6  routp routm VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xr7  routm GCLK VDD   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xr8  routp GCLK VDD   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xr9  rdp   GCLK VDD   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xr10 rdn   GCLK VDD   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* decision done, NAND of both outputs
xd1  done  routm VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xd2  done  routp VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xd3  done  routm d0   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xd4  d0    routp VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ---------------------------------------------------------------------------
* Margin delay
* ---------------------------------------------------------------------------

* The falling edge of slow is starved to three bias units (3 uA), with no delay cap on
* slow. The drawn core's wiring slows every stage of the replica path, and with two units
* and a 0.6/0.6 cap on slow CLKD came 6.6 ns after GCLK at the slow corner. Three units
* bring it under 4.5 ns and still leave CLKD more than 1 ns after DEC at every corner.
* The next inverter is long and narrow to hold its crowbar current on that slow edge.
xs1  slow  done  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xs2  slow  done  sfoot VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xs3a sfoot nbias VSS  VSS sg13_lv_nmos w=1u   l=2u    ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
xs3b sfoot nbias VSS  VSS sg13_lv_nmos w=1u   l=2u    ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
xs3c sfoot nbias VSS  VSS sg13_lv_nmos w=1u   l=2u    ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
xs5  slowb slow  VDD  VDD sg13_lv_pmos w=0.3u l=0.5u  ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xs6  slowb slow  VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* output buffer
xo1  clkdb slowb VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xo2  clkdb slowb VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xo3  CLKD  clkdb VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xo4  CLKD  clkdb VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

.ends comparator_core
