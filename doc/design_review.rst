Design review
=============

The plan was reviewed twice before design work, by reading the specification,
the locked limits and the plan and working concrete cases through it. No
simulation was part of either review. Each finding below is kept with its
failing case, its severity, the fix taken and the test or run that covers it.
Findings R1 to R5 came from the first review, and C1 to C4 from the second.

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
     - The logic sequence testbench (``tests/logic_sequence_tb.sv``, run by
       pytest) checks ``zero`` on every clock of every step against a step
       count taken from the ``reset`` edges, and a copy of the logic with the
       old sequencing must fail it. The convert bench prints the lowest level
       of ``zero`` over the count of step 1 (``zero_min_v``). Rows
       function_tt and function.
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
       ramp − pedestal against out_p − out_n. The model and its rows inl and
       model_agreement are not built yet (listed in signoff/pending).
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
     - The crossings run of each block's shortest bench, which is not run
       yet (listed in signoff/pending).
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
     - Not built yet. The model rows inl and model_agreement are listed in
       signoff/pending with this rule.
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
     - Row residual_offset. The logic sequence testbench checks that the
       first step after enable has ``zero`` low. The zero bench at tt read 1
       for the first conversion of a copy of the logic without the discarded
       step, and 0 with it.
