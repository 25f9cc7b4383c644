Runs at the crossings of the ranges
===================================

The three sign-off corners move process, supply, temperature and passives together: tt, slow_cold (ss,
3.0 V, -20 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs passives). A channel can also meet the
ends of these ranges in other combinations, so each block's shortest bench is run once at four crossings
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

The crossings are the corners of benches/crossings.toml, which lists the same cells, netlists and
simulator options as signoff/apugate.toml. The runs are on the extracted comparator and monostable
(build/layout/, less the floating rppd bodies), with the other blocks as schematics, as in the sign-off
runs. The file lives outside signoff/, so CI does not run it.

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
there as not run, and the target then fails. The run below took about 20 minutes on two cores, beside
other runs on the machine, most of it in the four channel_gain runs.

Results
-------

The table below is from ``make crossings`` on the extracted comparator and monostable with the other
blocks as schematics, with the PWL pulse and the benches of signoff/apugate.toml at the commit that
added the hold-off benches. Limits are those of the rows in signoff/apugate.toml and its locked limits.
Figures with no row are listed for reference. Every row was met at every crossing.

=================  =================  ================  =============  ==================  ======
Bench              Figure             Crossing          Value          Limit               Result
=================  =================  ================  =============  ==================  ======
bias_startup       settle_us          ss_cold           0.690 us       at most 20 us       met
bias_startup       settle_us          ff_hot_low        0.924 us       at most 20 us       met
bias_startup       settle_us          ss_passives_fast  0.569 us       at most 20 us       met
bias_startup       settle_us          ff_passives_slow  0.610 us       at most 20 us       met
integrator_loop    pm_deg             ss_cold           89.7 deg       at least 60 deg     met
integrator_loop    pm_deg             ff_hot_low        84.3 deg       at least 60 deg     met
integrator_loop    pm_deg             ss_passives_fast  85.5 deg       at least 60 deg     met
integrator_loop    pm_deg             ff_passives_slow  93.0 deg       at least 60 deg     met
buffer_loop        pm_deg             ss_cold           78.4 deg       at least 60 deg     met
buffer_loop        pm_deg             ff_hot_low        73.6 deg       at least 60 deg     met
buffer_loop        pm_deg             ss_passives_fast  74.5 deg       at least 60 deg     met
buffer_loop        pm_deg             ff_passives_slow  81.3 deg       at least 60 deg     met
hold_droop         droop_uv_us        ff_hot_low        0.0108 uV/us   at most 5 uV/us     met
hold_droop         droop_uv_us        ff_passives_slow  0.0078 uV/us   at most 5 uV/us     met
timing             delay_1pe_ns       ss_cold           2.79 ns        at most 10 ns       met
timing             delay_1pe_ns       ff_hot_low        3.98 ns        at most 10 ns       met
timing             delay_1pe_ns       ss_passives_fast  2.76 ns        at most 10 ns       met
timing             delay_1pe_ns       ff_passives_slow  3.74 ns        at most 10 ns       met
timing             walk_ns            ss_cold           0.843 ns       at most 6 ns        met
timing             walk_ns            ff_hot_low        1.7 ns         at most 6 ns        met
timing             walk_ns            ss_passives_fast  0.809 ns       at most 6 ns        met
timing             walk_ns            ff_passives_slow  1.47 ns        at most 6 ns        met
comparator_offset  offset_mv          ss_cold           -1.3 mV        none                no row
comparator_offset  offset_mv          ff_hot_low        -0.261 mV      none                no row
comparator_offset  offset_mv          ss_passives_fast  -1.15 mV       none                no row
comparator_offset  offset_mv          ff_passives_slow  -0.502 mV      none                no row
monostable_loop    pm_deg             ss_cold           74.8 deg       at least 60 deg     met
monostable_loop    pm_deg             ff_hot_low        71.1 deg       at least 60 deg     met
monostable_loop    pm_deg             ss_passives_fast  71.9 deg       at least 60 deg     met
monostable_loop    pm_deg             ff_passives_slow  77.1 deg       at least 60 deg     met
gate_length        gate_us            ss_cold           2.029 us       at least 1.7 us     met
gate_length        gate_us            ff_hot_low        1.828 us       at least 1.7 us     met
gate_length        gate_us            ss_passives_fast  1.831 us       at least 1.7 us     met
gate_length        gate_us            ff_passives_slow  2.219 us       at least 1.7 us     met
gate_length        holdoff_ns         ss_cold           599 ns         none                no row
gate_length        holdoff_ns         ff_hot_low        340 ns         none                no row
gate_length        holdoff_ns         ss_passives_fast  456 ns         none                no row
gate_length        holdoff_ns         ff_passives_slow  671 ns         none                no row
channel_gain       gain_mv_pc         ss_cold           49.4 mV/pC     42.5 to 57.5 mV/pC  met
channel_gain       gain_mv_pc         ff_hot_low        55.0 mV/pC     42.5 to 57.5 mV/pC  met
channel_gain       gain_mv_pc         ss_passives_fast  55.0 mV/pC     42.5 to 57.5 mV/pC  met
channel_gain       gain_mv_pc         ff_passives_slow  44.9 mV/pC     42.5 to 57.5 mV/pC  met
channel_gain       early_strobe_mv    ss_cold           0.0153 mV      -2 to 2 mV          met
channel_gain       early_strobe_mv    ff_hot_low        0.182 mV       -2 to 2 mV          met
channel_gain       early_strobe_mv    ss_passives_fast  0.072 mV       -2 to 2 mV          met
channel_gain       early_strobe_mv    ff_passives_slow  -0.0213 mV     -2 to 2 mV          met
channel_gain       latency_spread_mv  ss_cold           -0.108 mV      -2 to 2 mV          met
channel_gain       latency_spread_mv  ff_hot_low        -0.445 mV      -2 to 2 mV          met
channel_gain       latency_spread_mv  ss_passives_fast  -0.207 mV      -2 to 2 mV          met
channel_gain       latency_spread_mv  ff_passives_slow  -0.0934 mV     -2 to 2 mV          met
channel_gain       after_large_mv     ss_cold           -0.00236 mV    -2 to 2 mV          met
channel_gain       after_large_mv     ff_hot_low        -0.00824 mV    -2 to 2 mV          met
channel_gain       after_large_mv     ss_passives_fast  -0.0106 mV     -2 to 2 mV          met
channel_gain       after_large_mv     ff_passives_slow  0.0243 mV      -2 to 2 mV          met
channel_gain       hit_settle_mv      ss_cold           0.0001 mV      at most 1 mV        met
channel_gain       hit_settle_mv      ff_hot_low        0.0019 mV      at most 1 mV        met
channel_gain       hit_settle_mv      ss_passives_fast  0.0021 mV      at most 1 mV        met
channel_gain       hit_settle_mv      ff_passives_slow  0.00039 mV     at most 1 mV        met
channel_gain       second_hit_flag    ss_cold           0              at most 0           met
channel_gain       second_hit_flag    ff_hot_low        0              at most 0           met
channel_gain       second_hit_flag    ss_passives_fast  0              at most 0           met
channel_gain       second_hit_flag    ff_passives_slow  0              at most 0           met
channel_gain       pedestal_served    ss_cold           1              at least 1          met
channel_gain       pedestal_served    ff_hot_low        1              at least 1          met
channel_gain       pedestal_served    ss_passives_fast  1              at least 1          met
channel_gain       pedestal_served    ff_passives_slow  1              at least 1          met
channel_gain       late_strobe_mv     ss_cold           -0.0923 mV     none                no row
channel_gain       late_strobe_mv     ff_hot_low        -0.263 mV      none                no row
channel_gain       late_strobe_mv     ss_passives_fast  -0.135 mV      none                no row
channel_gain       late_strobe_mv     ff_passives_slow  -0.115 mV      none                no row
=================  =================  ================  =============  ==================  ======

We note the following from that run.

- The gain follows the cap_cmim corner of Cf, from 44.9 mV/pC with wcs passives to 55.0 mV/pC with bcs
  passives, which leaves 2.4 mV/pC to either end of the row.
- The gate is shortest with bcs passives, 1.828 us at ff_hot_low and 1.831 us at ss_passives_fast,
  whatever the process. That leaves 0.13 us above the 1.7 us that a strobe at 1.5 us needs. The
  hold-off is shortest at ff_hot_low, 340 ns, against 404 ns at fast_hot.
- The nominal sample of comparator_offset fires with VTH 1.30 mV below VCM at ss_cold and 1.15 mV below
  at ss_passives_fast, so a pulse crosses the threshold at 5.7 mV below VCM there instead of 7 mV. The
  offset row bounds only the sigma over mismatch at tt, and no row bounds this systematic part. The
  offset bench runs the schematic comparator, as the offset row does.
- The hold-off benches and pileup were not run at the crossings.
