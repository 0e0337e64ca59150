* ------------------------------------------------------------------
* gastack_ctrl_cosim.spice   controller as an Icarus co-simulation
* ------------------------------------------------------------------
* The mapped netlist runs in Icarus (build/logic/gastack_ctrl.vvp, made by
* `make logic`) behind transistor-level kit cells, so every block around
* the controller drives and is loaded by real transistors. SLEEP comes
* from EN through the mapped netlist's own inv_1.
.subckt gastack_controller VDD VSS CLK PD TXEN RDY REG EN PEN SLEEP AON AOFF BON BOFF READY

* ==================================================================
* Input pins
* ==================================================================
XICLK  CLK  VSS VSS VDD VDD clk_in  sky130_fd_sc_hd__buf_1
XIPD   PD   VSS VSS VDD VDD pd_in   sky130_fd_sc_hd__buf_1
XITXEN TXEN VSS VSS VDD VDD txen_in sky130_fd_sc_hd__buf_1
XIRDY  RDY  VSS VSS VDD VDD rdy_in  sky130_fd_sc_hd__buf_1
XIREG  REG  VSS VSS VDD VDD reg_in  sky130_fd_sc_hd__buf_1

* Fanout beyond the receiving buffer, from the Liberty pin capacitances of
* the mapped netlist (22 flop clocks; six flop sets, an inv_1 and a nor3 on
* PD; three TXEN pins; two RDY pins)
CCLK   CLK  VSS 37.2f
CPD    PD   VSS 23.1f
CTXEN  TXEN VSS 4.5f
CRDY   RDY  VSS 2.2f

* ==================================================================
* Mapped netlist in Icarus
* ==================================================================
* An unknown output reaches the analog side as 0, so until PD first falls
* EN reads low and SLEEP high, the sleeping macro's state.
* A single threshold at VDD/2: with a band, an edge passes through the
* unknown state, and the flops take it as a clock with an unknown D.
.model gastack_logic_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model gastack_logic_out dac_bridge (out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=50p t_fall=50p)
.model gastack_logic     d_cosim    (simulation="ivlng" sim_args=["$ROOT/build/logic/gastack_ctrl.vvp"])

ATOLOGIC [clk_in pd_in txen_in rdy_in reg_in] [d_clk d_pd d_txen d_rdy d_reg] gastack_logic_in
ALOGIC   [d_clk d_pd d_txen d_rdy d_reg] [d_en d_pen d_sleep d_aon d_aoff d_bon d_boff d_ready] gastack_logic
AFROMLOG [d_en d_pen d_aon d_aoff d_bon d_boff d_ready] [en_out pen_out aon_out aoff_out bon_out boff_out ready_out] gastack_logic_out

* ==================================================================
* Output pins
* ==================================================================
XOEN    en_out    VSS VSS VDD VDD EN    sky130_fd_sc_hd__buf_1
XOSLEEP EN        VSS VSS VDD VDD SLEEP sky130_fd_sc_hd__inv_1
XOPEN   pen_out   VSS VSS VDD VDD PEN   sky130_fd_sc_hd__buf_1
XOAON   aon_out   VSS VSS VDD VDD AON   sky130_fd_sc_hd__buf_1
XOAOFF  aoff_out  VSS VSS VDD VDD AOFF  sky130_fd_sc_hd__buf_1
XOBON   bon_out   VSS VSS VDD VDD BON   sky130_fd_sc_hd__buf_1
XOBOFF  boff_out  VSS VSS VDD VDD BOFF  sky130_fd_sc_hd__buf_1
XOREADY ready_out VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_1

.ends gastack_controller
