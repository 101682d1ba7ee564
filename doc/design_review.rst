Design review
=============

The plan was reviewed twice before design work, by reading the specification,
the locked limits and the plan and working concrete cases through it. No
simulation was part of either review. Each finding below is kept with its
failing case, its severity, the fix taken and the test or run that covers it.
Findings R1 to R5 came from the first review, and C1 to C4 from the second.
Findings D1 to D3 came from a review of the first circuit, which read it
block by block and ran one transient of the zero bench's circuit at tt with
its inner nodes saved. Findings E1 to E5 came from a review of revision 3 of
the plan (the drawn core, the model and the flow), with one-second checks
only. Findings F1 to F4 came from a review of revision 4 of the plan (the
modes and the CPU of CI), by hand calculation only, and G1 from a review of
the landed project with every block drawn, which ran it from a clean clone
and read one conversion as waveforms.

Before its review, the draft of revision 4 put the chop's swap at both the
preamp's input and its output. That keeps the signal's sign, so the pair
average (S(n) + S(n−1))/2 would have cancelled the signal and kept the
residual. Revision 4 swaps the bridge ahead of the preamp, in the input mux,
and demodulates in the logic.

F1 to F3 belong to the modes (power-down, fine mode, chop). The chop is
built, with its half of F3. Power-down and the fine mode are not built yet:
the tests and runs named for F1, F2 and the fine half of F3 in the table
below do not exist yet, and come with their modes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``zero`` was held high only during the 256 reset clocks, so step 1 also
       counted the bridge. At +4 mV both steps cross near count 896 and the
       code is about 0, far below the function limit of 76.8.
     - high
     - ``zero`` is high for all 1792 clocks of step 1, low for all of step 2,
       and changes only on the clock edge that asserts ``reset``.
     - The logic testbench (``benches/logic_tb.sv``, bench logic and
       pytest) checks ``zero`` on every clock of every step against a step
       count taken from the ``reset`` edges, and a copy of the logic with the
       old sequencing must fail it. The convert bench (``make convert``,
       outside CI) prints the lowest level of ``zero`` over the count of
       step 1 (``zero_min_v``). Rows function_tt, function and logic_bench
       (bench transfer for the first two).
   * - R2
     - The ramp integrates the mirror's current noise up to the crossing, and
       its reset leaves kT/C on 8 pF. A ``.noise`` run with the ramp held at
       its operating point sees neither, so the noise row would read low.
     - high
     - The mirror output runs in strong inversion with a long channel and an
       RC-filtered gate. The noise bench adds the ramp's integrated current
       noise and its kT/C to the weighted ``.noise`` figure.
     - Row noise at every corner (parts ``difference_uv``,
       ``ramp_current_uv``, ``ktc_uv``). Pytest tests of the noise
       integration with known spectra.
   * - R3
     - Pair A sits at the preamp output common mode and pair B near the
       pedestal, so weak-inversion pairs differ in slope factor and the model
       misses agreement by about 2 LSB at +3 mV.
     - high
     - Identical pairs in strong inversion, degenerated, with cascoded tails
       from one mirror. The model takes the comparator transfer from a block
       bench.
     - ``benches/comparator_transfer.spice`` prints the transfer of
       ramp − pedestal against out_p − out_n. The model takes its comparator
       level and delay tables from benches/model_core.spice, run on the
       extracted core at each corner, and row model_agreement compares it
       with whole-circuit conversions (bench transfer).
   * - R4
     - With W·L = 100 um² a device the preamp pair alone has σ = 0.77 mV,
       and a 30-sample run misses ±3 mV with about 2.6% chance a corner.
     - medium
     - Input devices of W·L ≥ 240 um² (512 × 0.5 um, 256 um²).
     - Row raw_offset, 30 samples at each corner.
   * - R5
     - The preamp load drop I·RL is PTAT, so at 1.62 V and 85 °C its output
       common mode falls to where pair A has no headroom.
     - medium
     - I·RL is 0.5 V at 27 °C, and the crossing of 1.62 V with 85 °C is named
       as the tightest case for pair A.
     - The crossings run of each block's shortest bench (``make crossings``),
       with its results in the design notes, section Crossings run.
   * - C1
     - At ss, 1.62 V and −40 °C, pair B's gates at 0.84 V leave its cascoded
       tails about 0.11 V, so they leave saturation and the matched
       compression is lost.
     - high
     - The reset, pedestal and vset taps are at 0.6, 0.8 and 0.4 of vref
       (0.72 V, 0.96 V and 0.48 V), which lifts pair B's source node by
       0.12 V.
     - ``benches/comparator_transfer.spice`` prints pair B's source node and
       the saturation margin of every tail and cascode device. At ss the first
       cut kept 34 mV, but at ff one cascode kept only 3 mV, so the pairs and
       tails were resized. Pair B's source node now sits at 277 mV at ss, and
       every tail and cascode keeps at least 47 mV at tt, ss and ff.
   * - C2
     - Differential pairs compress with odd symmetry, so a model that takes a
       gain and a curvature never sees their cubic error. A cubic error of
       1 LSB at ±3 mV gives 0.9 LSB of INL that the model does not report.
     - high
     - The model must take the preamp and comparator transfers as DC tables
       of at least nine points covering ±4 mV plus the raw offset, and
       compute INL through them.
     - model/bidstep_model/parameters.py refuses a preamp transfer,
       comparator level or comparator delay table of fewer than nine points
       (pytest ``test_short_table_fails``); benches/model_preamp.spice and
       benches/model_core.spice sweep −6 to +6 mV, and bench model computes
       INL through the tables.
   * - C3
     - The noise bench left out the input mux, whose gates have the least
       drive at ss. Two 50 kΩ switches in series would add about 14 uV.
     - medium
     - The noise bench runs ``.noise`` through the transistor mux in both
       states of ``zero``, driven from the bridge resistance.
     - Row noise at every corner. A per-device breakdown of the first noise
       runs gave the mux 0.65, 1.85 and 0.49 uV at tt, ss and ff.
   * - C4
     - After idle, step 1 starts from settled taps while step 2 follows a
       ramp dump, so the reset tap is 0.7 mV high in step 2 and the first
       conversion reads about −3 at 0 mV.
     - high
     - After ``rst_n`` or a low ``enable`` the logic runs one discarded step
       with the bridge connected before step 1. offset_lsb is the largest
       magnitude of the code over the first conversion after enable and the
       one after it.
     - Rows residual_offset and logic_bench. The logic testbench checks
       that the first step after enable has ``zero`` low, and a copy of the
       logic without the discarded step must fail it. The zero bench at tt read 1
       for the first conversion of a copy of the logic without the discarded
       step, and 0 with it.
   * - D1
     - The flips of the zero bench came 803.79, 806.15, 807.11, 807.53 and
       807.72 counts after the ramp's release (the discarded step, then two
       conversions), so the first conversion's analog residual was 0.96 LSB
       at tt and 1.08 LSB at ss, and the printed code depended on where the
       flips fell between clock edges. The ramp mirror's filtered gate drifted
       about 1.7 mV from its operating point.
     - high
     - The drift came from the benches' operating point, in which reset was
       low and the ramp sat at the supply (see the design notes). The
       whole-circuit harness now starts with reset asserted, as the logic
       holds it while ``rst_n`` is low.
     - The zero bench prints ``residual_first_lsb`` and
       ``residual_second_lsb``, the analog residual of both conversions from
       the flip times, at every corner. Row residual_offset.
   * - D2
     - A ripple of exactly 1 MHz has the same phase at both crossings, which
       lie 112 periods apart, so the code hardly moves whatever the supply
       rejection.
     - medium
     - The zero bench also runs the ripple at 1.00446 MHz, where the phases at
       the two crossings are opposite, and ``ripple_shift_lsb`` is the larger
       of the two shifts.
     - Row supply_ripple at every corner, with ``shift_coherent`` and
       ``shift_opposite`` printed beside it.
   * - D3
     - After power-up the ramp current settles with the gate filter's 120 us,
       and no figure says when the first good conversion comes.
     - medium
     - A supply-ramp conversion run at ss outside CI (``make powerup``).
     - The run's result in the design notes and the README.
   * - E1
     - The planned model fault, the ramp mirror's output cascode left out,
       moves INL by about 0.05 LSB, and a patch to the core's SPICE no longer
       reaches a bench once the extraction is simulated.
     - high
     - The model fault is a slip sized to take INL past 1 LSB, in a block
       that stays schematic or patched into the layout script too.
     - Fault ``preamp_load_long`` (tests/faults/preamp_load_long.patch): both
       preamp load resistors 310 um long in place of 145.5 um, in the preamp,
       which stays schematic. It must fail row inl on bench model; a
       ``signoff sim`` of bench model on a patched copy read 0.75, 3.39 and
       0.90 LSB at tt, ss and ff.
   * - E2
     - INL read from codes on a grid reads 0.74 to 0.99 LSB on a perfect
       model, with the sub-clock phase.
     - high
     - INL from the transition level of every code, found by bisection with
       the model's noise off, against the endpoint line.
     - pytest tests/test_model.py: ``test_linear_converter_has_no_inl``
       (a linear ramp reads below 0.01 LSB), ``test_known_bow_reads_back``
       (a 0.5 LSB bow reads 0.5 ± 0.02 LSB) and
       ``test_endpoint_inl_picks_the_largest_deviation_either_way``.
   * - E3
     - Integer codes at −3, 0 and +3 mV miss a quadratic model error worth
       1.5 LSB of INL about 60% of the time.
     - medium
     - The agreement bench also compares unquantised counts from the flip
       times, and their even part.
     - Bench transfer (bench agreement before revision 4) prints
       ``fraction_error_lsb`` and ``even_error_lsb``, each bounded at 0.25 LSB
       by a ``[[goal]]`` of the project's own in signoff/bidstep.toml; its
       post code is tested in tests/test_transfer_bench.py.
   * - E4
     - 0.6 ms after power-up the ramp current is still 0.67% low, about
       4 LSB at 0 mV at ss, and 0.5 LSB needs about 0.85 ms.
     - medium
     - As D3, at ss.
     - The supply-ramp run of D3.
   * - E5
     - A model bench that also runs the agreement conversions would be rerun
       whole by the model fault at every corner.
     - medium
     - Model (INL) and agreement are separate benches; the locked row
       model_agreement reads ``transfer.agree_lsb`` (``agreement.agree_lsb``
       before revision 4).
     - Benches model and transfer are separate in signoff/bidstep.toml, and
       the model fault reruns bench model alone. Within one run the two
       share one model characterisation a corner, keyed by a digest of its
       inputs, so the fault's patched netlist is characterised afresh. CI
       wall time in the README.
   * - F1
     - The draft's 256-clock settle window (16 us) after power-up or wake. At
       ss the 20 pF filter must slew about 0.5 V at the sink's 1.0 uA (10 to
       11 us) after a 7.3 us bias start-up and then settle to 0.36 mV (12 us
       more), about 30 us in all. Each volt left when the filter reopens is
       about 1400 LSB on the first conversion, so the first code after wake
       would be tens to over a hundred LSB off with ``ready`` high.
     - high
     - A hold gate keeps the filter's charge through power-down; after
       ``rst_n`` or wake the logic waits 128 clocks for the bias, then closes
       the filter bypass for 1024 clocks (64 us), then runs one discarded
       step.
     - Not built yet: rows wake_residual and powerup_residual at ss and the
       20 ms power-down make target come with the power-down mode.
   * - F2
     - The draft divided the ramp current by switching more units into the
       mirror's diode, which moves the filtered gate by 50 to 100 mV. A change
       of ``fine`` raised no settle, so the gate relaxed with 120 us and the
       first conversions after the change were off by about 140, 21 and
       3 LSB, each with ``ready``.
     - high
     - Divide at the output: four equal cascode branches, three steered to
       vss in fine mode, so the mirror and its gate carry the same current in
       both modes. A change of ``fine`` still restarts with one discarded
       step.
     - Not built yet: the make target of the first conversions after each
       change of ``fine`` at ss and the logic bench's restart cases come with
       the fine mode.
   * - F3
     - Fine mode at ss with +15 mV: the steps cross near 3133 and 5548, both
       inside 6144, so no overrange, and the difference 2415 wraps in 12 bits
       to −1681. With chop and a bit below the binary point the wrap starts
       near 6.4 mV.
     - medium
     - ``code`` saturates at +2047 and −2048 and ``overrange`` rises whenever
       the difference or the chopped result does not fit.
     - The logic bench's chop cases of a chopped sum past either end,
       which expect ``overrange`` and ``code`` saturated at +2047 or −2048.
       Not built yet: the case of a 2415 difference comes with the fine
       mode.
   * - F4
     - The draft's mode rows cost 115 to 127 CPU minutes at ss alone, which
       would take CI to 33 to 45 minutes on 8 cores; on 2 cores the default
       mode's 212 CPU minutes already took about 110 of CI's 120.
     - medium, high on 2 cores
     - A CPU budget for the whole run, and the default mode cut without
       easing anything: one bench ``transfer`` for the whole-conversion rows
       (four conversions in parallel and the model), bench zero in one
       transient with gated ripple, and the raw offset and the noise
       balance found by bisection (design notes, section CPU of the sign-off
       for two cores).
     - The README's CPU table, from the CI run it names, and the total of
       ``time .ci/run`` in it.
   * - G1
     - ``benches/noise_post.py`` integrated the ramp's current noise over a
       fixed 48 us with a fixed 8 pF at every corner, while the ramp's
       crossing comes near 48, 62 and 36 us at tt, ss and ff and the extracted
       ramp node holds about 8.8 pF, so the ramp part read about 12% low at ss
       and 20% high at ff, and kT/C about 5% high. Fine mode's window is four
       times longer.
     - medium
     - The noise bench runs the extracted core from its release to its
       crossing of the comparator's balance at zero input, at the bench's
       corner, and prints the window and the ramp's capacitance (the mirror
       current over the ramp's slope); the post reads both.
     - Rows noise and noise_stretch at every corner, with ``window_us`` and
       ``capacitance_pf`` printed beside them; tests/test_noise_post.py:
       ``test_doubled_window`` (the white current's part grows by √2),
       ``test_doubled_capacitance`` and ``test_garbled_ramp_fails``.
   * - H1
     - The datasheet claimed noise within 10 uV at every corner, power-up
       figures from before the ramp's split, and the model's fine INL as the
       circuit's.
     - low
     - Reworded for the drawn circuit.
     - Design notes, section Documents against the drawn circuit.
