Runs at the crossings of the ranges
===================================

The three sign-off corners move process, supply, temperature and passives together: tt, slow_cold (ss,
3.0 V, -20 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs passives). A channel can also meet the
ends of these ranges in other combinations, so each block's shortest bench is run once at five crossings
before the corners count as closed. These runs are not part of CI.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - VDDD
     - Temperature
     - rppd, cap_cmim and HBT
   * - ss_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - typical
   * - ff_hot_low
     - ff
     - 3.0 V
     - 1.08 V
     - 85 C
     - bcs
   * - ss_passives_fast
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - bcs
   * - ff_passives_slow
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - wcs
   * - ff_cold_high
     - ff
     - 3.6 V
     - 1.32 V
     - -20 C
     - wcs

The crossings are the corners of benches/crossings.toml, which lists the same cells, netlists and
simulator options as signoff/apugate.toml. The runs are on the extracted comparator, monostable and
gate reference (build/layout/, less the floating rppd bodies), with the other blocks as schematics, as in
the sign-off runs. The monostable's hold-off is longest at ff_cold_high, where signoff/pedestal.toml also
runs the pedestal trigger over mismatch in CI. The file lives outside signoff/, so CI does not run it.

Benches
-------

Each block is covered by its shortest bench, and the whole path by channel_gain, which shows the channel
gating, holding and re-arming at each crossing. hold_droop runs at the two hot crossings only, since the
droop row holds at 85 C, and comparator_offset runs its nominal sample.

.. list-table::
   :header-rows: 1

   * - Block
     - Benches
   * - bias
     - bias_startup
   * - integrator
     - integrator_loop
   * - sample_hold
     - buffer_loop, hold_droop
   * - comparator and monostable
     - timing, comparator_offset, monostable_loop, gate_length
   * - divider and the whole path
     - channel_gain

``make crossings`` runs every bench at every crossing with
``signoff sim benches/crossings.toml BENCH --corner CROSSING``, two runs at a time, and collects what each
run prints in build/crossings/results.txt. A run that fails or a deck that does not exist is written
there as not run, and the target then fails. The run below took 26 minutes and 46 CPU-minutes on two
cores, beside other runs on the machine, most of it in the five channel_gain runs.

Results
-------

The table below is from ``make crossings`` on the extracted comparator, monostable and gate reference
with the other blocks as schematics, on the present design. monostable_loop was run again by itself
after its figure's post-processing in benches/crossings.toml was brought in line with
signoff/apugate.toml, since it had still asked for a second loop that the gate reference's bench does
not write. Limits are those of the rows in signoff/apugate.toml and its locked limits. Figures with no
row are listed for reference. Every row was met at every crossing.

=================  =================  ================  =============  ==================  ======
Bench              Figure             Crossing          Value          Limit               Result
=================  =================  ================  =============  ==================  ======
bias_startup       settle_us          ss_cold           0.813 us       at most 20 us       met
bias_startup       settle_us          ff_hot_low        1.08 us        at most 20 us       met
bias_startup       settle_us          ss_passives_fast  0.578 us       at most 20 us       met
bias_startup       settle_us          ff_passives_slow  0.584 us       at most 20 us       met
bias_startup       settle_us          ff_cold_high      0.877 us       at most 20 us       met
integrator_loop    pm_deg             ss_cold           89.7 deg       at least 60 deg     met
integrator_loop    pm_deg             ff_hot_low        84.3 deg       at least 60 deg     met
integrator_loop    pm_deg             ss_passives_fast  85.5 deg       at least 60 deg     met
integrator_loop    pm_deg             ff_passives_slow  93 deg         at least 60 deg     met
integrator_loop    pm_deg             ff_cold_high      92.8 deg       at least 60 deg     met
buffer_loop        pm_deg             ss_cold           78.4 deg       at least 60 deg     met
buffer_loop        pm_deg             ff_hot_low        73.6 deg       at least 60 deg     met
buffer_loop        pm_deg             ss_passives_fast  74.5 deg       at least 60 deg     met
buffer_loop        pm_deg             ff_passives_slow  81.3 deg       at least 60 deg     met
buffer_loop        pm_deg             ff_cold_high      81.9 deg       at least 60 deg     met
hold_droop         droop_uv_us        ff_hot_low        0.011 uV/us    at most 5 uV/us     met
hold_droop         droop_uv_us        ff_passives_slow  0.00885 uV/us  at most 5 uV/us     met
timing             delay_1pe_ns       ss_cold           2.79 ns        at most 10 ns       met
timing             delay_1pe_ns       ff_hot_low        3.98 ns        at most 10 ns       met
timing             delay_1pe_ns       ss_passives_fast  2.76 ns        at most 10 ns       met
timing             delay_1pe_ns       ff_passives_slow  3.74 ns        at most 10 ns       met
timing             delay_1pe_ns       ff_cold_high      1.56 ns        at most 10 ns       met
timing             walk_ns            ss_cold           0.843 ns       at most 6 ns        met
timing             walk_ns            ff_hot_low        1.7 ns         at most 6 ns        met
timing             walk_ns            ss_passives_fast  0.809 ns       at most 6 ns        met
timing             walk_ns            ff_passives_slow  1.47 ns        at most 6 ns        met
timing             walk_ns            ff_cold_high      1.02 ns        at most 6 ns        met
comparator_offset  offset_mv          ss_cold           -1.3 mV        none                no row
comparator_offset  offset_mv          ff_hot_low        -0.261 mV      none                no row
comparator_offset  offset_mv          ss_passives_fast  -1.15 mV       none                no row
comparator_offset  offset_mv          ff_passives_slow  -0.502 mV      none                no row
comparator_offset  offset_mv          ff_cold_high      -1.95 mV       none                no row
monostable_loop    pm_deg             ss_cold           74.3 deg       at least 60 deg     met
monostable_loop    pm_deg             ff_hot_low        70.7 deg       at least 60 deg     met
monostable_loop    pm_deg             ss_passives_fast  71.5 deg       at least 60 deg     met
monostable_loop    pm_deg             ff_passives_slow  76.6 deg       at least 60 deg     met
monostable_loop    pm_deg             ff_cold_high      76.8 deg       at least 60 deg     met
gate_length        gate_us            ss_cold           2 us           at least 1.7 us     met
gate_length        gate_us            ff_hot_low        1.79 us        at least 1.7 us     met
gate_length        gate_us            ss_passives_fast  1.8 us         at least 1.7 us     met
gate_length        gate_us            ff_passives_slow  2.19 us        at least 1.7 us     met
gate_length        gate_us            ff_cold_high      2.2 us         at least 1.7 us     met
gate_length        holdoff_ns         ss_cold           513 ns         none                no row
gate_length        holdoff_ns         ff_hot_low        466 ns         none                no row
gate_length        holdoff_ns         ss_passives_fast  466 ns         none                no row
gate_length        holdoff_ns         ff_passives_slow  562 ns         none                no row
gate_length        holdoff_ns         ff_cold_high      566 ns         none                no row
channel_gain       gain_mv_pc         ss_cold           49.4 mV/pC     42.5 to 57.5 mV/pC  met
channel_gain       gain_mv_pc         ff_hot_low        55 mV/pC       42.5 to 57.5 mV/pC  met
channel_gain       gain_mv_pc         ss_passives_fast  55 mV/pC       42.5 to 57.5 mV/pC  met
channel_gain       gain_mv_pc         ff_passives_slow  44.9 mV/pC     42.5 to 57.5 mV/pC  met
channel_gain       gain_mv_pc         ff_cold_high      44.9 mV/pC     42.5 to 57.5 mV/pC  met
channel_gain       early_strobe_mv    ss_cold           0.0176 mV      -2 to 2 mV          met
channel_gain       early_strobe_mv    ff_hot_low        0.176 mV       -2 to 2 mV          met
channel_gain       early_strobe_mv    ss_passives_fast  0.0726 mV      -2 to 2 mV          met
channel_gain       early_strobe_mv    ff_passives_slow  -0.00215 mV    -2 to 2 mV          met
channel_gain       early_strobe_mv    ff_cold_high      -0.0404 mV     -2 to 2 mV          met
channel_gain       latency_spread_mv  ss_cold           -0.111 mV      -2 to 2 mV          met
channel_gain       latency_spread_mv  ff_hot_low        -0.437 mV      -2 to 2 mV          met
channel_gain       latency_spread_mv  ss_passives_fast  -0.207 mV      -2 to 2 mV          met
channel_gain       latency_spread_mv  ff_passives_slow  -0.113 mV      -2 to 2 mV          met
channel_gain       latency_spread_mv  ff_cold_high      -0.0213 mV     -2 to 2 mV          met
channel_gain       after_large_mv     ss_cold           -0.0058 mV     -2 to 2 mV          met
channel_gain       after_large_mv     ff_hot_low        -0.0107 mV     -2 to 2 mV          met
channel_gain       after_large_mv     ss_passives_fast  -0.0104 mV     -2 to 2 mV          met
channel_gain       after_large_mv     ff_passives_slow  0.0256 mV      -2 to 2 mV          met
channel_gain       after_large_mv     ff_cold_high      0.00701 mV     -2 to 2 mV          met
channel_gain       hit_settle_mv      ss_cold           0.0001 mV      at most 1 mV        met
channel_gain       hit_settle_mv      ff_hot_low        0.0003 mV      at most 1 mV        met
channel_gain       hit_settle_mv      ss_passives_fast  0.000334 mV    at most 1 mV        met
channel_gain       hit_settle_mv      ff_passives_slow  0.000207 mV    at most 1 mV        met
channel_gain       hit_settle_mv      ff_cold_high      4.3e-05 mV     at most 1 mV        met
channel_gain       second_hit_flag    ss_cold           0              at most 0           met
channel_gain       second_hit_flag    ff_hot_low        0              at most 0           met
channel_gain       second_hit_flag    ss_passives_fast  0              at most 0           met
channel_gain       second_hit_flag    ff_passives_slow  0              at most 0           met
channel_gain       second_hit_flag    ff_cold_high      0              at most 0           met
channel_gain       pedestal_served    ss_cold           1              at least 1          met
channel_gain       pedestal_served    ff_hot_low        1              at least 1          met
channel_gain       pedestal_served    ss_passives_fast  1              at least 1          met
channel_gain       pedestal_served    ff_passives_slow  1              at least 1          met
channel_gain       pedestal_served    ff_cold_high      1              at least 1          met
channel_gain       late_strobe_mv     ss_cold           -0.0935 mV     none                no row
channel_gain       late_strobe_mv     ff_hot_low        -0.261 mV      none                no row
channel_gain       late_strobe_mv     ss_passives_fast  -0.134 mV      none                no row
channel_gain       late_strobe_mv     ff_passives_slow  -0.115 mV      none                no row
channel_gain       late_strobe_mv     ff_cold_high      -0.0617 mV     none                no row
=================  =================  ================  =============  ==================  ======

We note the following from that run.

- The gain follows the cap_cmim corner of Cf, from 44.9 mV/pC with wcs passives to 55.0 mV/pC with bcs
  passives, which leaves 2.4 mV/pC to either end of the row.
- The gate is shortest with bcs passives, 1.794 us at ff_hot_low and 1.802 us at ss_passives_fast,
  whatever the process. That leaves 0.09 us above the 1.7 us that a strobe at 1.5 us needs.
- The hold-off follows the cap_cmim corner of C3, from 466 ns with bcs passives to 566 ns at
  ff_cold_high, and the supply and the process hardly move it. READ_TRIG for a pedestal asked for during
  a gate comes 975 ns after RESET_N falls, so it finds the monostable armed at every crossing.
  channel_gain serves its pedestal at all five, and four fixed-seed mismatch samples of channel_gain at
  ff_cold_high (``signoff sim benches/crossings.toml channel_gain --corner ff_cold_high --samples 4``)
  served it too.
- The nominal sample of comparator_offset fires with VTH 1.30 mV below VCM at ss_cold, 1.15 mV below
  at ss_passives_fast and 1.95 mV below at ff_cold_high, so a pulse crosses the threshold at 5.1 to
  5.9 mV below VCM there instead of 7 mV. The offset row bounds only the sigma over mismatch at tt, and
  no row bounds this systematic part. The offset bench runs the schematic comparator, as the offset row
  does.
- The hold-off benches and pileup were not run at the crossings.
