* Hutquad top cell

.include hq_core.spice

* controller logic
* The deck must set ctrl_running before it includes this file: 0 runs hq_ctrl as it is, 1 runs the bench-only top
* that starts it in its running state for an operating point taken with EN high. Each run folder is made by
* signoff, so the compiled logic is found from the project's root (make logic builds it).
.if (ctrl_running == 1)
.model hutquad_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/hutquad_logic_running.vvp"]
+ delay={ctrl_clk_q}
.else
.model hutquad_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/hutquad_logic.vvp"]
+ delay={ctrl_clk_q}
.endif

* bridge timing at the corner's supply
* From the kit's standard-cell Liberty (typical 1.2 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C; the slow
* figures stand for 1.08 V cold too, as the kit has no cold slow library). ctrl_clk_q is sg13g2_dfrbp_1 CLK to Q
* (0.3 ns clock slew, 5 fF) plus sg13g2_buf_4 into 0.3 pF, the estimated gate load of the reset switches:
* 0.295 + 0.300, 0.432 + 0.461 and 0.206 + 0.200 ns. The output edges are that buffer's 20 to 80% transitions at
* 0.3 pF over 0.6, as dac_bridge ramps from 0 to 100%: rise 0.314, 0.485, 0.203 ns and fall 0.238, 0.392,
* 0.164 ns. The input delay is sg13g2_buf_1 at 0.3 ns slew into 5 fF (0.140, 0.200, 0.100 ns), and the input
* threshold is the Liberty's 50% of the supply.
.param ctrl_clk_q={vdd < 1.14 ? 0.893n : vdd > 1.26 ? 0.406n : 0.595n}
.param ctrl_rise={vdd < 1.14 ? 0.808n : vdd > 1.26 ? 0.338n : 0.524n}
.param ctrl_fall={vdd < 1.14 ? 0.653n : vdd > 1.26 ? 0.273n : 0.397n}
.param ctrl_in_delay={vdd < 1.14 ? 0.200n : vdd > 1.26 ? 0.100n : 0.140n}

.model hutquad_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={ctrl_in_delay} fall_delay={ctrl_in_delay}
.model hutquad_out dac_bridge out_low=0 out_high=1 t_rise={ctrl_rise} t_fall={ctrl_fall}
* RST_N turns back into RST here, so a rising RST_N is a falling RST edge
.model hutquad_out_inv dac_bridge out_low=1 out_high=0 t_rise={ctrl_fall} t_fall={ctrl_rise}

.subckt hutquad VDD VSS INP INN OUTP OUTN VCM VCMI IREF CLK EN RSTN READY SMP

* analog core
xcore VDD VSS INP INN OUTP OUTN VCM VCMI IREF CLK pd rst SMP hq_core

* controller
* The bridges draw nothing from VDD and load nothing: the logic's own supply current (its leakage too), its input
* capacitance on CLK, EN and RSTN and its output resistance are left out. Their levels are scaled by VDD, so
* PD and RST follow the supply while it ramps, as a CMOS output does.
ain [CLK RSTN EN] [clk_d rstn_d en_d] hutquad_in
actrl [clk_d rstn_d en_d] [pd_d rst_n_d ready_d] hutquad_ctrl
aout [pd_d ready_d] [pd_level ready_level] hutquad_out
aout_rst [rst_n_d] [rst_level] hutquad_out_inv
bpd pd VSS v=v(pd_level)*v(VDD,VSS)
brst rst VSS v=v(rst_level)*v(VDD,VSS)
bready READY VSS v=v(ready_level)*v(VDD,VSS)
.ends hutquad
