.subckt satrel_bias VDD VSS IBIAS IINJ ITAIL IREP

* REFERENCE DIODE
* Ten unit devices are placed as separate instances so that each one draws its own mismatch.
XM1 DREF PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; unit, long L keeps 0.1 uA in strong inversion
XM2 DREF PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same unit as XM1
XM3 DREF PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same unit as XM1
XM4 DREF PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same unit as XM1
XM5 DREF PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same unit as XM1
XM6 DREF PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same unit as XM1
XM7 DREF PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same unit as XM1
XM8 DREF PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same unit as XM1
XM9 DREF PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same unit as XM1
XM10 DREF PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same unit as XM1
XM11 PB IBIAS DREF VDD sg13_lv_pmos w=40u l=0.5u ng=10 m=1 ad=7.6p as=8.8p pd=43.8u ps=52.4u ; ten cascode units, wide for a low Vds at 1 uA
XR1 PB IBIAS VSS rhigh w=0.5e-6 l=20u m=1 b=0 ; about 65 kOhm, adds 65 mV so the unit Vds sits near 0.21 V

* TEST INJECTOR
* IINJ leaves the block for the steering switches, satrel_injsw, placed beside it at the top level.
XM12 DINJ PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same unit as XM1, centred in the row
XM13 IINJ IBIAS DINJ VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one tenth of XM11 for the same Vgs

* TAIL COPY
* Ten separate units, as drawn, so that each draws its own mismatch. One device with ng=10 was
* simulated as a single wide finger, which carries less current than ten narrow ones.
XM14A DTAIL PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same unit as XM1
XM14B DTAIL PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM14C DTAIL PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM14D DTAIL PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM14E DTAIL PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM14F DTAIL PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM14G DTAIL PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM14H DTAIL PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM14I DTAIL PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM14J DTAIL PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM15 ITAIL IBIAS DTAIL VDD sg13_lv_pmos w=40u l=0.5u ng=10 m=1 ad=7.6p as=8.8p pd=43.8u ps=52.4u ; same as XM11

* REPLICA COPY
XM16A DREP PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same unit as XM1
XM16B DREP PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM16C DREP PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM16D DREP PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM16E DREP PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM16F DREP PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM16G DREP PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM16H DREP PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM16I DREP PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM16J DREP PB VDD VDD sg13_lv_pmos w=1.5u l=15u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM17 IREP IBIAS DREP VDD sg13_lv_pmos w=40u l=0.5u ng=10 m=1 ad=7.6p as=8.8p pd=43.8u ps=52.4u ; same as XM11

.ends
