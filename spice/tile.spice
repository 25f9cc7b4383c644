* Apugate three-channel tile: the levels above channel_core

.include channel.spice

.subckt tile_analog IN_A IN_B IN_C VTH_A VTH_B VTH_C VCM RMONO OUT_A OUT_B OUT_C
+ gate_n_a keep_a sample_a arm_a read_trig_a
+ gate_n_b keep_b sample_b arm_b read_trig_b
+ gate_n_c keep_c sample_c arm_c read_trig_c
+ VDD AVSS VDDD DVSS

* CHANNELS
* B's and C's IB_REF feed nothing and sit at VDD, where their PMOS outputs carry no current.
xcore_a IN_A VTH_A VCM idis_a ib_ref_a OUT_A gate_n_a keep_a sample_a arm_a read_trig_a vdd_a vddd_a avss_a dvss_a channel_core
xcore_b IN_B VTH_B VCM idis_b vdd_b OUT_B gate_n_b keep_b sample_b arm_b read_trig_b vdd_b vddd_b avss_b dvss_b channel_core
xcore_c IN_C VTH_C VCM idis_c vdd_c OUT_C gate_n_c keep_c sample_c arm_c read_trig_c vdd_c vddd_c avss_c dvss_c channel_core

* GATE REFERENCE
* It sits beside channel A and takes its tail current from A's bias.
xreference vdd_a avss_a ib_ref_a RMONO idis_a idis_b idis_c gate_reference

* SUPPLY RAILS
* The pads of VDD, AVSS, VDDD and DVSS sit at channel B. Each rail reaches B by a strap of 100 um and runs
* one channel pitch of 300 um further to A and to C, on TopMetal2 20 um wide at about 10 mOhm a square. The
* kit has no model of a metal rail, so these are plain resistors.
rrail_vdd_a VDD vdd_a 0.2
rrail_vdd_b VDD vdd_b 0.05
rrail_vdd_c VDD vdd_c 0.2
rrail_avss_a AVSS avss_a 0.2
rrail_avss_b AVSS avss_b 0.05
rrail_avss_c AVSS avss_c 0.2
rrail_vddd_a VDDD vddd_a 0.2
rrail_vddd_b VDDD vddd_b 0.05
rrail_vddd_c VDDD vddd_c 0.2
rrail_dvss_a DVSS dvss_a 0.2
rrail_dvss_b DVSS dvss_b 0.05
rrail_dvss_c DVSS dvss_c 0.2

* DECOUPLING
* Each channel decouples its own supply pairs, and VCM to its AVSS, so that VCM moves with the channel's
* ground when the bond wires ring.
xdecoupling_a vdd_a avss_a vddd_a dvss_a channel_decoupling
xdecoupling_b vdd_b avss_b vddd_b dvss_b channel_decoupling
xdecoupling_c vdd_c avss_c vddd_c dvss_c channel_decoupling
xdecoupling_vcm_a VCM avss_a vcm_decoupling
xdecoupling_vcm_b VCM avss_b vcm_decoupling
xdecoupling_vcm_c VCM avss_c vcm_decoupling

* WIRE LOADS
* Estimated at 0.1 fF/um of Metal2 over field. VCM runs 900 um across the three channels, RMONO 300 um
* from its pad to the gate reference and IB_REF 100 um from A's bias to it. Each IDIS runs beyond the
* 300 um that channel_core carries, 100 um to A, 300 um to B and 600 um to C.
xwire_vcm VCM AVSS cparasitic C=90f
xwire_rmono RMONO avss_a cparasitic C=30f
xwire_ib_ref ib_ref_a avss_a cparasitic C=10f
xwire_idis_a idis_a avss_a cparasitic C=10f
xwire_idis_b idis_b avss_b cparasitic C=30f
xwire_idis_c idis_c avss_c cparasitic C=60f

.ends tile_analog

* DECOUPLING OF ONE CHANNEL
* cap_cmim units of 70 x 70 um, 7.4 pF each, under the largest MIM area that the rules allow (5625 um2),
* and placed over the channel's circuits. The analog pair takes 88 pF, so that a channel's level shifters
* and hold switches, about 4 pC at one clock edge, move it by under 50 mV. The logic pair takes 29 pF, so
* that the three sequencers' 4.4 pC at each clock edge moves it by about 50 mV.
.subckt channel_decoupling VDD AVSS VDDD DVSS
xanalog_1 VDD AVSS decoupling_unit
xanalog_2 VDD AVSS decoupling_unit
xanalog_3 VDD AVSS decoupling_unit
xanalog_4 VDD AVSS decoupling_unit
xanalog_5 VDD AVSS decoupling_unit
xanalog_6 VDD AVSS decoupling_unit
xanalog_7 VDD AVSS decoupling_unit
xanalog_8 VDD AVSS decoupling_unit
xanalog_9 VDD AVSS decoupling_unit
xanalog_10 VDD AVSS decoupling_unit
xanalog_11 VDD AVSS decoupling_unit
xanalog_12 VDD AVSS decoupling_unit
xlogic_1 VDDD DVSS decoupling_unit
xlogic_2 VDDD DVSS decoupling_unit
xlogic_3 VDDD DVSS decoupling_unit
xlogic_4 VDDD DVSS decoupling_unit
.ends channel_decoupling

.subckt vcm_decoupling VCM AVSS
xunit_1 VCM AVSS decoupling_unit
xunit_2 VCM AVSS decoupling_unit
.ends vcm_decoupling

.subckt decoupling_unit TOP BOTTOM
xcap TOP BOTTOM cap_cmim w=70u l=70u
.ends decoupling_unit

.subckt tile IN_A IN_B IN_C VTH_A VTH_B VTH_C VCM RMONO OUT_A OUT_B OUT_C
+ HIT_A HIT_B HIT_C PEDESTAL_A PEDESTAL_B PEDESTAL_C GATE_FAULT_A GATE_FAULT_B GATE_FAULT_C
+ CLK RST_N STROBE READ_REQ CLEAR VDD AVSS VDDD DVSS
xanalog IN_A IN_B IN_C VTH_A VTH_B VTH_C VCM RMONO OUT_A OUT_B OUT_C
+ gate_n_a keep_a sample_a arm_a read_trig_a
+ gate_n_b keep_b sample_b arm_b read_trig_b
+ gate_n_c keep_c sample_c arm_c read_trig_c
+ VDD AVSS VDDD DVSS tile_analog

* SEQUENCERS
* The three sequencers run in Icarus under one d_cosim, with one BUSY between them. The bridges stand for
* the routed sequencer's clock tree, input buffers and output buffers, with the delays and edges that
* flow/edges.py takes from it, as in the single channel. They draw no supply current.
.include sequencer_edges.spice
asequencer_in_clk [CLK] [d_clk] sequencer_input_clk
asequencer_in_rst_n [RST_N] [d_rst_n] sequencer_input_rst_n
asequencer_in_strobe [STROBE] [d_strobe] sequencer_input_strobe
asequencer_in_read_req [READ_REQ] [d_read_req] sequencer_input_read_req
asequencer_in_clear [CLEAR] [d_clear] sequencer_input_clear
asequencer_in_gate_n_a [gate_n_a] [d_gate_n_a] sequencer_input_gate_n
asequencer_in_gate_n_b [gate_n_b] [d_gate_n_b] sequencer_input_gate_n
asequencer_in_gate_n_c [gate_n_c] [d_gate_n_c] sequencer_input_gate_n
asequencers [d_gate_n_c d_gate_n_b d_gate_n_a d_clear d_read_req d_strobe d_rst_n d_clk]
+ [q_gate_fault_c q_pedestal_c q_hit_c q_read_trig_c q_arm_c q_sample_c q_keep_c
+ q_gate_fault_b q_pedestal_b q_hit_b q_read_trig_b q_arm_b q_sample_b q_keep_b
+ q_gate_fault_a q_pedestal_a q_hit_a q_read_trig_a q_arm_a q_sample_a q_keep_a] tile_sequencer_rtl

* CHANNEL A OUTPUTS
adelay_gate_fault_a q_gate_fault_a d_gate_fault_a sequencer_clock_to_gate_fault
adelay_pedestal_a q_pedestal_a d_pedestal_a sequencer_clock_to_pedestal
adelay_hit_a q_hit_a d_hit_a sequencer_clock_to_hit
adelay_read_trig_a q_read_trig_a d_read_trig_a sequencer_clock_to_read_trig
adelay_arm_a q_arm_a d_arm_a sequencer_clock_to_arm
adelay_sample_a q_sample_a d_sample_a sequencer_clock_to_sample
adelay_keep_a q_keep_a d_keep_a sequencer_clock_to_keep
asequencer_out_gate_fault_a [d_gate_fault_a] [GATE_FAULT_A] sequencer_output_gate_fault
asequencer_out_pedestal_a [d_pedestal_a] [PEDESTAL_A] sequencer_output_pedestal
asequencer_out_hit_a [d_hit_a] [HIT_A] sequencer_output_hit
asequencer_out_read_trig_a [d_read_trig_a] [read_trig_a] sequencer_output_read_trig
asequencer_out_arm_a [d_arm_a] [arm_a] sequencer_output_arm
asequencer_out_sample_a [d_sample_a] [sample_a] sequencer_output_sample
asequencer_out_keep_a [d_keep_a] [keep_a] sequencer_output_keep

* CHANNEL B OUTPUTS
adelay_gate_fault_b q_gate_fault_b d_gate_fault_b sequencer_clock_to_gate_fault
adelay_pedestal_b q_pedestal_b d_pedestal_b sequencer_clock_to_pedestal
adelay_hit_b q_hit_b d_hit_b sequencer_clock_to_hit
adelay_read_trig_b q_read_trig_b d_read_trig_b sequencer_clock_to_read_trig
adelay_arm_b q_arm_b d_arm_b sequencer_clock_to_arm
adelay_sample_b q_sample_b d_sample_b sequencer_clock_to_sample
adelay_keep_b q_keep_b d_keep_b sequencer_clock_to_keep
asequencer_out_gate_fault_b [d_gate_fault_b] [GATE_FAULT_B] sequencer_output_gate_fault
asequencer_out_pedestal_b [d_pedestal_b] [PEDESTAL_B] sequencer_output_pedestal
asequencer_out_hit_b [d_hit_b] [HIT_B] sequencer_output_hit
asequencer_out_read_trig_b [d_read_trig_b] [read_trig_b] sequencer_output_read_trig
asequencer_out_arm_b [d_arm_b] [arm_b] sequencer_output_arm
asequencer_out_sample_b [d_sample_b] [sample_b] sequencer_output_sample
asequencer_out_keep_b [d_keep_b] [keep_b] sequencer_output_keep

* CHANNEL C OUTPUTS
adelay_gate_fault_c q_gate_fault_c d_gate_fault_c sequencer_clock_to_gate_fault
adelay_pedestal_c q_pedestal_c d_pedestal_c sequencer_clock_to_pedestal
adelay_hit_c q_hit_c d_hit_c sequencer_clock_to_hit
adelay_read_trig_c q_read_trig_c d_read_trig_c sequencer_clock_to_read_trig
adelay_arm_c q_arm_c d_arm_c sequencer_clock_to_arm
adelay_sample_c q_sample_c d_sample_c sequencer_clock_to_sample
adelay_keep_c q_keep_c d_keep_c sequencer_clock_to_keep
asequencer_out_gate_fault_c [d_gate_fault_c] [GATE_FAULT_C] sequencer_output_gate_fault
asequencer_out_pedestal_c [d_pedestal_c] [PEDESTAL_C] sequencer_output_pedestal
asequencer_out_hit_c [d_hit_c] [HIT_C] sequencer_output_hit
asequencer_out_read_trig_c [d_read_trig_c] [read_trig_c] sequencer_output_read_trig
asequencer_out_arm_c [d_arm_c] [arm_c] sequencer_output_arm
asequencer_out_sample_c [d_sample_c] [sample_c] sequencer_output_sample
asequencer_out_keep_c [d_keep_c] [keep_c] sequencer_output_keep

.ends tile
