* Apugate channel: the levels above the leaf cells

.subckt channel_core IN VTH VCM IDIS IB_REF OUT gate_n keep sample arm read_trig VDD VDDD VSS DVSS

* ANALOG PATH
xbias VDD VSS ib_cmp ib_mono ib_int ib_sh IB_REF bias
xdivider IN sum VCM VSS divider
xcomparator VDD VSS ib_cmp VTH IN read_trig_hv cmp comparator
xmonostable VDD VSS ib_mono cmp IDIS arm_hv keep_hv gate reset_n monostable
xintegrator VDD VSS ib_int VCM sum reset_n int integrator
xsample_hold VDD VSS ib_sh int sample_hv OUT sample_hold

* WIRE LOADS
* Estimated at 0.1 fF/um of Metal2 over field. IN runs 300 um from the pad past the divider to the
* comparator; OUT runs 300 um to its pad; the sequencer's nets run 200 um across the logic. The drawn
* comparator and monostable carry their own wiring in their extraction, and these nets join them to the
* next blocks: CMP 200 um, GATE and RESET_N 300 um each. IDIS runs 300 um from the gate reference.
xwire_in IN VSS cparasitic C=30f
xwire_out OUT VSS cparasitic C=30f
xwire_cmp cmp VSS cparasitic C=20f
xwire_gate_hv gate VSS cparasitic C=30f
xwire_reset reset_n VSS cparasitic C=30f
xwire_idis IDIS VSS cparasitic C=30f
xwire_gate gate_n VSS cparasitic C=20f
xwire_keep keep VSS cparasitic C=20f
xwire_sample sample VSS cparasitic C=20f
xwire_arm arm VSS cparasitic C=20f
xwire_read_trig read_trig VSS cparasitic C=20f

* LEVEL SHIFTERS
* Their VDDD side returns to DVSS with the logic, so the logic's supply current stays off the analog
* ground.
xdown_gate VDDD VSS DVSS gate gate_n level_down
xup_keep VDD VDDD VSS DVSS keep keep_hv level_up
xup_sample VDD VDDD VSS DVSS sample sample_hv level_up
xup_arm VDD VDDD VSS DVSS arm arm_hv level_up
xup_read_trig VDD VDDD VSS DVSS read_trig read_trig_hv level_up

.ends channel_core

.subckt channel IN VTH VCM RMONO OUT CLK RST_N STROBE READ_REQ CLEAR HIT PEDESTAL GATE_FAULT VDD VDDD VSS
xcore IN VTH VCM idis ib_ref OUT gate_n keep sample arm read_trig VDD VDDD VSS VSS channel_core

* GATE REFERENCE
* One reference, fed from the core's bias, with its two spare outputs on VSS.
xreference VDD VSS ib_ref RMONO idis VSS VSS gate_reference

* SEQUENCER
* The RTL runs in Icarus under d_cosim. The bridges stand for the routed sequencer's clock tree, input
* buffers and output buffers, with the delays and edges that flow/edges.py takes from it. That file also
* holds d_cosim's model, whose delay the driven benches' timing shares.
.include sequencer_edges.spice
asequencer_in_clk [CLK] [d_clk] sequencer_input_clk
asequencer_in_rst_n [RST_N] [d_rst_n] sequencer_input_rst_n
asequencer_in_gate_n [gate_n] [d_gate_n] sequencer_input_gate_n
asequencer_in_strobe [STROBE] [d_strobe] sequencer_input_strobe
asequencer_in_read_req [READ_REQ] [d_read_req] sequencer_input_read_req
asequencer_in_clear [CLEAR] [d_clear] sequencer_input_clear
asequencer [d_clear d_read_req d_strobe d_gate_n d_rst_n d_clk] [q_gate_fault q_pedestal q_hit q_read_trig q_arm q_sample q_keep] sequencer_rtl
adelay_gate_fault q_gate_fault d_gate_fault sequencer_clock_to_gate_fault
adelay_pedestal q_pedestal d_pedestal sequencer_clock_to_pedestal
adelay_hit q_hit d_hit sequencer_clock_to_hit
adelay_read_trig q_read_trig d_read_trig sequencer_clock_to_read_trig
adelay_arm q_arm d_arm sequencer_clock_to_arm
adelay_sample q_sample d_sample sequencer_clock_to_sample
adelay_keep q_keep d_keep sequencer_clock_to_keep
asequencer_out_gate_fault [d_gate_fault] [GATE_FAULT] sequencer_output_gate_fault
asequencer_out_pedestal [d_pedestal] [PEDESTAL] sequencer_output_pedestal
asequencer_out_hit [d_hit] [HIT] sequencer_output_hit
asequencer_out_read_trig [d_read_trig] [read_trig] sequencer_output_read_trig
asequencer_out_arm [d_arm] [arm] sequencer_output_arm
asequencer_out_sample [d_sample] [sample] sequencer_output_sample
asequencer_out_keep [d_keep] [keep] sequencer_output_keep

.ends channel
