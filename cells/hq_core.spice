* Biquad core

.include hq_int1.spice
.include hq_int2.spice

.subckt hq_core VDD VSS INP INN OUTP OUTN VCM VCMI IREF CLK PD RST SMP

* bias and clocks
xbias VDD VSS IREF PD vbp vbpc vbnc vbn hq_bias
xclk VDD VSS CLK PD p1 p1b p1e p2 p2b p2e SMP hq_clkgen

* reset complement
* Sized to drive the reset transmission gates of both integrators within a few ns
xrst_n rstb RST VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.72p ad=0.72p ps=8.72u pd=8.72u
xrst_p rstb RST VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.44p ad=1.44p ps=16.72u pd=16.72u

* integrators
xint1 VDD VSS INP INN vo1p vo1n OUTP OUTN VCM VCMI vbp vbpc vbnc vbn p1 p1b p1e p2 p2b p2e RST rstb hq_int1
xint2 VDD VSS vo1p vo1n OUTP OUTN VCM VCMI vbp vbpc vbnc vbn p1 p1b p1e p2 p2b p2e RST rstb hq_int2

* reference decoupling
* Inversion-mode MOS capacitors (about 2 pF each) hold VCM and VCMI against the branch charge kicks
xdec_vcm1 VSS VCM VSS VSS sg13_lv_nmos w=20u l=5u ng=4 as=3.6p ad=3.6p ps=41.44u pd=41.44u
xdec_vcm2 VSS VCM VSS VSS sg13_lv_nmos w=20u l=5u ng=4 as=3.6p ad=3.6p ps=41.44u pd=41.44u
xdec_vcmi1 VDD VCMI VDD VDD sg13_lv_pmos w=20u l=5u ng=4 as=3.6p ad=3.6p ps=41.44u pd=41.44u
xdec_vcmi2 VDD VCMI VDD VDD sg13_lv_pmos w=20u l=5u ng=4 as=3.6p ad=3.6p ps=41.44u pd=41.44u

* estimated wire loads between blocks
xw_vo1p vo1p VSS cparasitic c=60f
xw_vo1n vo1n VSS cparasitic c=60f
xw_outp OUTP VSS cparasitic c=60f
xw_outn OUTN VSS cparasitic c=60f
xw_p1 p1 VSS cparasitic c=150f
xw_p1b p1b VSS cparasitic c=150f
xw_p1e p1e VSS cparasitic c=150f
xw_p2 p2 VSS cparasitic c=150f
xw_p2b p2b VSS cparasitic c=150f
xw_p2e p2e VSS cparasitic c=150f
xw_vbp vbp VSS cparasitic c=50f
xw_vbpc vbpc VSS cparasitic c=50f
xw_vbnc vbnc VSS cparasitic c=50f
xw_vbn vbn VSS cparasitic c=50f
xw_rstb rstb VSS cparasitic c=50f
.ends hq_core
