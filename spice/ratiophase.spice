* ratiophase analog top and its phase path

* The controller runs in d_cosim. Its model line sits in the testbench, because
* it names the built library by its absolute path.

.subckt phase_path VDD VDDD VSS P0 P180 P45 P225 P90 P270 P135 P315
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RSTN TRIM1 TRIM0 UPD OUTP OUTN
+ IB_BUF0 IB_BUF1 IB_BUF2 IB_BUF3 IB_MUXA IB_MUXB IB_PI IB_LCO IB_LCK IB_LCD1 IB_LCD2 IB_LCD3

* amplitude buffers, one per phase pair
xbuf0 VDD VSS P0 P180 B0 B180 IB_BUF0 TRIM1 TRIM0 amp_buffer
xbuf1 VDD VSS P45 P225 B45 B225 IB_BUF1 TRIM1 TRIM0 amp_buffer
xbuf2 VDD VSS P90 P270 B90 B270 IB_BUF2 TRIM1 TRIM0 amp_buffer
xbuf3 VDD VSS P135 P315 B135 B315 IB_BUF3 TRIM1 TRIM0 amp_buffer

* phase bus to both multiplexers, estimated wire load
cw_b0 B0 VSS 40f
cw_b180 B180 VSS 40f
cw_b45 B45 VSS 40f
cw_b225 B225 VSS 40f
cw_b90 B90 VSS 40f
cw_b270 B270 VSS 40f
cw_b135 B135 VSS 40f
cw_b315 B315 VSS 40f

* multiplexers: A on even inputs, B on odd ones
xmuxa VDD VSS B0 B180 B45 B225 B90 B270 B135 B315 B180 B0 B225 B45 B270 B90 B315 B135
+ SA0 VSS SA2 VSS SA4 VSS SA6 VSS RAP RAN IB_MUXA mux8
xmuxb VDD VSS B0 B180 B45 B225 B90 B270 B135 B315 B180 B0 B225 B45 B270 B90 B315 B135
+ VSS SB1 VSS SB3 VSS SB5 VSS SB7 RBP RBN IB_MUXB mux8

* interpolator and output converter
xpi VDD VSS RAP RAN RBP RBN ST0 ST1 ST2 ST3 ST4 ST5 ST6 ST7 ST8 ST9 ST10 IB_PI PIP PIN interpolator
xlco VDD VSS PIP PIN OUTP OUTN IB_LCO level_out

* logic clock from the P0 pair, and equal dummies on the other pairs
xlck VDD VSS P0 P180 CLK434 CLK434B IB_LCK level_conv
xlcd1 VDD VSS P45 P225 DUMMY1P DUMMY1N IB_LCD1 level_conv
xlcd2 VDD VSS P90 P270 DUMMY2P DUMMY2N IB_LCD2 level_conv
xlcd3 VDD VSS P135 P315 DUMMY3P DUMMY3N IB_LCD3 level_conv
xclkbuf CLK434_BUF CLK434 VDDD VSS sg13g2_buf_1

* controller inputs
aadc [CLK434_BUF RSTN CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ [d_clk d_rstn d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic_in
.model logic_in adc_bridge(in_low=0.4 in_high=0.7 rise_delay=10p fall_delay=10p)

* controller, input and output vectors most significant bit first
acontrol [d_clk d_rstn d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_upd d_steer10 d_steer9 d_steer8 d_steer7 d_steer6 d_steer5 d_steer4 d_steer3 d_steer2 d_steer1 d_steer0
+ d_selb7 d_selb6 d_selb5 d_selb4 d_selb3 d_selb2 d_selb1 d_selb0
+ d_sela7 d_sela6 d_sela5 d_sela4 d_sela3 d_sela2 d_sela1 d_sela0] phase_ctrl_cosim

* controller outputs through kit buffers
adac [d_upd d_steer10 d_steer9 d_steer8 d_steer7 d_steer6 d_steer5 d_steer4 d_steer3 d_steer2 d_steer1 d_steer0
+ d_selb7 d_selb5 d_selb3 d_selb1 d_sela6 d_sela4 d_sela2 d_sela0]
+ [l_upd l_st10 l_st9 l_st8 l_st7 l_st6 l_st5 l_st4 l_st3 l_st2 l_st1 l_st0
+ l_sb7 l_sb5 l_sb3 l_sb1 l_sa6 l_sa4 l_sa2 l_sa0] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
xbupd UPD l_upd VDDD VSS sg13g2_buf_1
xbst0 ST0 l_st0 VDDD VSS sg13g2_buf_1
xbst1 ST1 l_st1 VDDD VSS sg13g2_buf_1
xbst2 ST2 l_st2 VDDD VSS sg13g2_buf_1
xbst3 ST3 l_st3 VDDD VSS sg13g2_buf_1
xbst4 ST4 l_st4 VDDD VSS sg13g2_buf_1
xbst5 ST5 l_st5 VDDD VSS sg13g2_buf_1
xbst6 ST6 l_st6 VDDD VSS sg13g2_buf_1
xbst7 ST7 l_st7 VDDD VSS sg13g2_buf_1
xbst8 ST8 l_st8 VDDD VSS sg13g2_buf_1
xbst9 ST9 l_st9 VDDD VSS sg13g2_buf_1
xbst10 ST10 l_st10 VDDD VSS sg13g2_buf_1
xbsa0 LSA0 l_sa0 VDDD VSS sg13g2_buf_1
xbsa2 LSA2 l_sa2 VDDD VSS sg13g2_buf_1
xbsa4 LSA4 l_sa4 VDDD VSS sg13g2_buf_1
xbsa6 LSA6 l_sa6 VDDD VSS sg13g2_buf_1
xbsb1 LSB1 l_sb1 VDDD VSS sg13g2_buf_1
xbsb3 LSB3 l_sb3 VDDD VSS sg13g2_buf_1
xbsb5 LSB5 l_sb5 VDDD VSS sg13g2_buf_1
xbsb7 LSB7 l_sb7 VDDD VSS sg13g2_buf_1

* select drivers: fast rise and slow fall, so the new select makes before the old one breaks
xdsa0 VDD VSS LSA0 SA0 SA0B steer_driver
xdsa2 VDD VSS LSA2 SA2 SA2B steer_driver
xdsa4 VDD VSS LSA4 SA4 SA4B steer_driver
xdsa6 VDD VSS LSA6 SA6 SA6B steer_driver
xdsb1 VDD VSS LSB1 SB1 SB1B steer_driver
xdsb3 VDD VSS LSB3 SB3 SB3B steer_driver
xdsb5 VDD VSS LSB5 SB5 SB5B steer_driver
xdsb7 VDD VSS LSB7 SB7 SB7B steer_driver
.ends phase_path

.subckt ratiophase VDD VDDD VSS CKP CKN
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RSTN TRIM1 TRIM0 UPD OUTP OUTN
xbias VDD VSS VDD IB_DIV IB_BUF0 IB_BUF1 IB_BUF2 IB_BUF3 IB_MUXA IB_MUXB IB_PI
+ IB_LCO IB_LCK IB_LCD1 IB_LCD2 IB_LCD3 bias
xdiv VDD VSS CKP CKN IB_DIV P0 P180 P45 P225 P90 P270 P135 P315 divider
xpath VDD VDDD VSS P0 P180 P45 P225 P90 P270 P135 P315
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RSTN TRIM1 TRIM0 UPD OUTP OUTN
+ IB_BUF0 IB_BUF1 IB_BUF2 IB_BUF3 IB_MUXA IB_MUXB IB_PI IB_LCO IB_LCK IB_LCD1 IB_LCD2 IB_LCD3 phase_path
.ends ratiophase

* the same circuit entered at the stage-3 ring, for the DNL testbench
.subckt ratiophase_ring VDD VDDD VSS IP IN QP QN
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RSTN TRIM1 TRIM0 UPD OUTP OUTN
xbias VDD VSS VDD IB_DIV IB_BUF0 IB_BUF1 IB_BUF2 IB_BUF3 IB_MUXA IB_MUXB IB_PI
+ IB_LCO IB_LCK IB_LCD1 IB_LCD2 IB_LCD3 bias
xring VDD VSS IP IN QP QN IB_DIV P0 P180 P45 P225 P90 P270 P135 P315 ring
xpath VDD VDDD VSS P0 P180 P45 P225 P90 P270 P135 P315
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RSTN TRIM1 TRIM0 UPD OUTP OUTN
+ IB_BUF0 IB_BUF1 IB_BUF2 IB_BUF3 IB_MUXA IB_MUXB IB_PI IB_LCO IB_LCK IB_LCD1 IB_LCD2 IB_LCD3 phase_path
.ends ratiophase_ring
