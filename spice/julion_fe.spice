* Julion conductivity front end, top level

.include $ROOT/spice/excitation_core.spice

.subckt julion_fe VDD VSS VEX IBIAS CLK RST_N TEST RREF1 RREF2 BP BN E1 E2 SENSEP SENSEN
+ OUTP OUTN STROBE PHASE1 PHASE0 CHOP

* ANALOG
xbias VDD VSS IBIAS VEX VREFH VREFL VCM IB_OFAP IB_OFAN IB_IA bias
xcore VDD VSS IB_OFAP IB_OFAN VREFH VREFL RREF1 RREF2 BP BN RREF1 RREF2 E1 E2
+ K1_N K2 K3 K4 CHA_E1 CHA_E2 CHB_E1 CHB_E2 BYP excitation_core
xtest VSS RREF1 RREF2 E1 E2 TRP TRN TXP TXN TST test_pair
xmux VSS INP INN SENSEP SENSEN RREF1 RREF2 TRP TRN TXP TXN
+ P_SNS P_REF P_REFX P_TREF P_TREFX P_TSNS N_SNS N_REF N_REFX N_TREF N_TREFX N_TSNS SHORT ia_mux
xia VDD VSS IB_IA VCM INP INN OUTP OUTN IA_RST ia

* SEQUENCER
* The RTL runs in Icarus Verilog through d_cosim. The bridges stand only at
* the edge of the RTL; every pin and switch is reached through a kit cell.
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/julion_sequencer.vvp"]
* One threshold and no unknown band: a clock edge that a time step splits must
* not reach the RTL as two rising edges (0 to x, then x to 1).
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)

xbclk CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__buf_1
xbrst RST_N VSS VSS VDD VDD rst_b sky130_fd_sc_hd__buf_1
xbtst TEST VSS VSS VDD VDD test_b sky130_fd_sc_hd__buf_1
ain [clk_b rst_b test_b] [d_clk d_rst_n d_test] seq_in

aseq [d_clk d_rst_n d_test]
+ [d_byp d_cha_e1 d_cha_e2 d_chb_e1 d_chb_e2 d_k1 d_k2 d_k3 d_k4 d_ia_rst
+  d_p_sns d_p_ref d_p_refx d_p_tref d_p_trefx d_p_tsns
+  d_n_sns d_n_ref d_n_refx d_n_tref d_n_trefx d_n_tsns d_short d_tst
+  d_strobe d_chop d_phase1 d_phase0] seq_rtl

aout [d_byp d_cha_e1 d_cha_e2 d_chb_e1 d_chb_e2 d_k1 d_k2 d_k3 d_k4 d_ia_rst
+  d_p_sns d_p_ref d_p_refx d_p_tref d_p_trefx d_p_tsns
+  d_n_sns d_n_ref d_n_refx d_n_tref d_n_trefx d_n_tsns d_short d_tst
+  d_strobe d_chop d_phase1 d_phase0]
+ [q_byp q_cha_e1 q_cha_e2 q_chb_e1 q_chb_e2 q_k1 q_k2 q_k3 q_k4 q_ia_rst
+  q_p_sns q_p_ref q_p_refx q_p_tref q_p_trefx q_p_tsns
+  q_n_sns q_n_ref q_n_refx q_n_tref q_n_trefx q_n_tsns q_short q_tst
+  q_strobe q_chop q_phase1 q_phase0] seq_out

* SWITCH DRIVERS
* BYP goes through a delay cell so that the E2 side of the chopper opens first.
xdbyp q_byp VSS VSS VDD VDD BYP sky130_fd_sc_hd__dlygate4sd1_1
xdcha1 q_cha_e1 VSS VSS VDD VDD CHA_E1 sky130_fd_sc_hd__buf_1
xdcha2 q_cha_e2 VSS VSS VDD VDD CHA_E2 sky130_fd_sc_hd__buf_1
xdchb1 q_chb_e1 VSS VSS VDD VDD CHB_E1 sky130_fd_sc_hd__buf_1
xdchb2 q_chb_e2 VSS VSS VDD VDD CHB_E2 sky130_fd_sc_hd__buf_1
xdk1 q_k1 VSS VSS VDD VDD K1_N sky130_fd_sc_hd__inv_1
xdk2 q_k2 VSS VSS VDD VDD K2 sky130_fd_sc_hd__buf_1
xdk3 q_k3 VSS VSS VDD VDD K3 sky130_fd_sc_hd__buf_1
xdk4 q_k4 VSS VSS VDD VDD K4 sky130_fd_sc_hd__buf_1
xdiar q_ia_rst VSS VSS VDD VDD IA_RST sky130_fd_sc_hd__buf_1
xdps q_p_sns VSS VSS VDD VDD P_SNS sky130_fd_sc_hd__buf_1
xdpr q_p_ref VSS VSS VDD VDD P_REF sky130_fd_sc_hd__buf_1
xdprx q_p_refx VSS VSS VDD VDD P_REFX sky130_fd_sc_hd__buf_1
xdptr q_p_tref VSS VSS VDD VDD P_TREF sky130_fd_sc_hd__buf_1
xdptrx q_p_trefx VSS VSS VDD VDD P_TREFX sky130_fd_sc_hd__buf_1
xdpts q_p_tsns VSS VSS VDD VDD P_TSNS sky130_fd_sc_hd__buf_1
xdns q_n_sns VSS VSS VDD VDD N_SNS sky130_fd_sc_hd__buf_1
xdnr q_n_ref VSS VSS VDD VDD N_REF sky130_fd_sc_hd__buf_1
xdnrx q_n_refx VSS VSS VDD VDD N_REFX sky130_fd_sc_hd__buf_1
xdntr q_n_tref VSS VSS VDD VDD N_TREF sky130_fd_sc_hd__buf_1
xdntrx q_n_trefx VSS VSS VDD VDD N_TREFX sky130_fd_sc_hd__buf_1
xdnts q_n_tsns VSS VSS VDD VDD N_TSNS sky130_fd_sc_hd__buf_1
xdsh q_short VSS VSS VDD VDD SHORT sky130_fd_sc_hd__buf_1
xdtst q_tst VSS VSS VDD VDD TST sky130_fd_sc_hd__buf_1

* OUTPUT PINS
xostb q_strobe VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_2
xochp q_chop VSS VSS VDD VDD CHOP sky130_fd_sc_hd__buf_2
xoph1 q_phase1 VSS VSS VDD VDD PHASE1 sky130_fd_sc_hd__buf_2
xoph0 q_phase0 VSS VSS VDD VDD PHASE0 sky130_fd_sc_hd__buf_2

* ESTIMATED WIRE LOADS
cw_inp INP VSS 30f
cw_inn INN VSS 30f
cw_vcm VCM VSS 20f
cw_byp BYP VSS 15f
cw_cha1 CHA_E1 VSS 15f
cw_cha2 CHA_E2 VSS 15f
cw_chb1 CHB_E1 VSS 15f
cw_chb2 CHB_E2 VSS 15f
cw_k1 K1_N VSS 15f
cw_k2 K2 VSS 15f
cw_k3 K3 VSS 15f
cw_k4 K4 VSS 15f
cw_iar IA_RST VSS 15f
cw_trp TRP VSS 20f
cw_trn TRN VSS 20f
cw_txp TXP VSS 20f
cw_txn TXN VSS 20f
.ends julion_fe
