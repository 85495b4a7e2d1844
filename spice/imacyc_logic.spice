* Controller in Icarus behind kit buffers and bridges

.subckt imacyc_logic VDDD VSS CLK RST_N PD QP QN SHORT FORCE FUP FDN SAMP1 SHORT1 RST1 FLIP1 HOLD1
+ SAMP2 SHORT2 RST2 FLIP2 AMP2 BPR2 FORCE2 FUP2 FDN2 RAW19 RAW18 RAW17 RAW16 RAW15 RAW14 RAW13 RAW12
+ RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 VALID

* input buffers
* Every input passes a kit buffer before its bridge, to keep the bridges off analog nodes.
xin_clk CLK VSS VSS VDDD VDDD clk_buf sky130_fd_sc_hd__buf_1
xin_rst_n RST_N VSS VSS VDDD VDDD rst_n_buf sky130_fd_sc_hd__buf_1
xin_pd PD VSS VSS VDDD VDDD pd_buf sky130_fd_sc_hd__buf_1
xin_qp QP VSS VSS VDDD VDDD qp_buf sky130_fd_sc_hd__buf_1
xin_qn QN VSS VSS VDDD VDDD qn_buf sky130_fd_sc_hd__buf_1
xin_short SHORT VSS VSS VDDD VDDD short_buf sky130_fd_sc_hd__buf_1
xin_force FORCE VSS VSS VDDD VDDD force_buf sky130_fd_sc_hd__buf_1
xin_fup FUP VSS VSS VDDD VDDD fup_buf sky130_fd_sc_hd__buf_1
xin_fdn FDN VSS VSS VDDD VDDD fdn_buf sky130_fd_sc_hd__buf_1

* analog to digital
ain [clk_buf rst_n_buf pd_buf qp_buf qn_buf short_buf force_buf fup_buf fdn_buf]
+ [clk_d rst_n_d pd_d qp_d qn_d short_d force_d fup_d fdn_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* controller
* d_cosim puts the first node of a list on the most significant bit of the module's vector,
* and fills the module's output ports in their declared order (mode lines, then RAW and VALID).
actrl [clk_d rst_n_d pd_d qp_d qn_d short_d force_d fup_d fdn_d]
+ [samp1_d short1_d rst1_d flip1_d hold1_d samp2_d short2_d rst2_d flip2_d amp2_d bpr2_d force2_d
+ fup2_d fdn2_d raw19_d raw18_d raw17_d raw16_d raw15_d raw14_d raw13_d raw12_d raw11_d raw10_d
+ raw9_d raw8_d raw7_d raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d valid_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/imacyc_ctrl.vvp"] delay=100p

* mode lines
amode [samp1_d short1_d rst1_d flip1_d hold1_d samp2_d short2_d rst2_d flip2_d amp2_d bpr2_d
+ force2_d fup2_d fdn2_d]
+ [samp1_a short1_a rst1_a flip1_a hold1_a samp2_a short2_a rst2_a flip2_a amp2_a bpr2_a
+ force2_a fup2_a fdn2_a] mode_out
.model mode_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise=200p t_fall=200p
xout_samp1 samp1_a VSS VSS VDDD VDDD SAMP1 sky130_fd_sc_hd__buf_2
xout_short1 short1_a VSS VSS VDDD VDDD SHORT1 sky130_fd_sc_hd__buf_2
xout_rst1 rst1_a VSS VSS VDDD VDDD RST1 sky130_fd_sc_hd__buf_2
xout_flip1 flip1_a VSS VSS VDDD VDDD FLIP1 sky130_fd_sc_hd__buf_2
xout_hold1 hold1_a VSS VSS VDDD VDDD HOLD1 sky130_fd_sc_hd__buf_2
xout_samp2 samp2_a VSS VSS VDDD VDDD SAMP2 sky130_fd_sc_hd__buf_2
xout_short2 short2_a VSS VSS VDDD VDDD SHORT2 sky130_fd_sc_hd__buf_2
xout_rst2 rst2_a VSS VSS VDDD VDDD RST2 sky130_fd_sc_hd__buf_2
xout_flip2 flip2_a VSS VSS VDDD VDDD FLIP2 sky130_fd_sc_hd__buf_2
xout_amp2 amp2_a VSS VSS VDDD VDDD AMP2 sky130_fd_sc_hd__buf_2
xout_bpr2 bpr2_a VSS VSS VDDD VDDD BPR2 sky130_fd_sc_hd__buf_2
xout_force2 force2_a VSS VSS VDDD VDDD FORCE2 sky130_fd_sc_hd__buf_2
xout_fup2 fup2_a VSS VSS VDDD VDDD FUP2 sky130_fd_sc_hd__buf_2
xout_fdn2 fdn2_a VSS VSS VDDD VDDD FDN2 sky130_fd_sc_hd__buf_2

* word and VALID, to the bench only
aword [raw19_d raw18_d raw17_d raw16_d raw15_d raw14_d raw13_d raw12_d raw11_d raw10_d raw9_d
+ raw8_d raw7_d raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d valid_d]
+ [RAW19 RAW18 RAW17 RAW16 RAW15 RAW14 RAW13 RAW12 RAW11 RAW10 RAW9
+ RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 VALID] word_out
.model word_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise=200p t_fall=200p

.ends imacyc_logic
