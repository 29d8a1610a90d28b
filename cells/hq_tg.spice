* Transmission gate

.subckt hq_tg A B EN ENB VDD VSS
xmn A EN B VSS sg13_lv_nmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 0.4u past the short-channel Vth rise, 12u sets Ron at ss -40 C and balances injection
xmp A ENB B VDD sg13_lv_pmos w=20u l=0.2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 0.2u gives the least PMOS Ron, 20u carries the upper half of the swing
.ends hq_tg
