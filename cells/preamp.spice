* ===========================================================================
* preamp.spice  five-transistor comparator preamplifier
* ===========================================================================

.subckt preamp VDD VSS INP INN NBIAS NCAS OUT OUTREF

* input pair, 5 um2 each for 2.5 mV sigma
xm1  OUTREF INP  tail  VSS sg13_lv_nmos w=5u l=1u   ng=2 ad=0.725p as=1.45p pd=5.58u ps=11.16u
xm2  OUT    INN  tail  VSS sg13_lv_nmos w=5u l=1u   ng=2 ad=0.725p as=1.45p pd=5.58u ps=11.16u

* mirror load, 2.5 um2 each for 1.5 mV referred to the input
xm3  OUTREF OUTREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 ad=0.725p as=1.45p pd=5.58u ps=11.16u
xm4  OUT    OUTREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 ad=0.725p as=1.45p pd=5.58u ps=11.16u

* tail cascode
xm5  tail   NCAS tailc VSS sg13_lv_nmos w=8u l=1u   ng=4 ad=1.16p  as=1.74p pd=9.16u ps=13.74u

* tail, eight bias units
xm6a tailc  NBIAS VSS  VSS sg13_lv_nmos w=1u l=2u   ng=1 ad=0.29p  as=0.29p pd=2.58u ps=2.58u
xm6b tailc  NBIAS VSS  VSS sg13_lv_nmos w=1u l=2u   ng=1 ad=0.29p  as=0.29p pd=2.58u ps=2.58u
xm6c tailc  NBIAS VSS  VSS sg13_lv_nmos w=1u l=2u   ng=1 ad=0.29p  as=0.29p pd=2.58u ps=2.58u
xm6d tailc  NBIAS VSS  VSS sg13_lv_nmos w=1u l=2u   ng=1 ad=0.29p  as=0.29p pd=2.58u ps=2.58u
xm6e tailc  NBIAS VSS  VSS sg13_lv_nmos w=1u l=2u   ng=1 ad=0.29p  as=0.29p pd=2.58u ps=2.58u
xm6f tailc  NBIAS VSS  VSS sg13_lv_nmos w=1u l=2u   ng=1 ad=0.29p  as=0.29p pd=2.58u ps=2.58u
xm6g tailc  NBIAS VSS  VSS sg13_lv_nmos w=1u l=2u   ng=1 ad=0.29p  as=0.29p pd=2.58u ps=2.58u
xm6h tailc  NBIAS VSS  VSS sg13_lv_nmos w=1u l=2u   ng=1 ad=0.29p  as=0.29p pd=2.58u ps=2.58u

.ends preamp
