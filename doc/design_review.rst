.. ============================================================================
.. design_review.rst  review findings of the plan and their cover
.. ============================================================================

Design review
=============

1. Findings
-----------

The plan was read before design work by reviewers who had no part in it, working from the
requirements, the plan and the kit's model files by hand calculation. A second reading of the plan
added the cases C1 to C4. The table below gives each finding with its failing case, severity, fix and
the test or run that covers it. A cover marked *not built* has no test yet, and its row stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - rsil rises by 3100 ppm/K and 14% at wcs, so 16 legs of 800 ohm reach 74.5 ohm a side at
       125 °C and return loss falls to 7 dB with 300 fF on the pad.
     - blocks a row
     - 640 ohm a leg (40 ohm a side at typical, 27 to 60 ohm over corners) and a pad node held
       to 280 fF a side.
     - ``return_loss`` bench at every corner, printing R and C a side.
   * - R2
     - The predriver input pair sat 0.6 V forward-biased base to collector, because data at VCC
       levels met a predriver low level of VCC - 0.6 V.
     - breaks the device rule
     - Level plan: final mux high at VCC - 0.1 V, predriver 0.2 V swing from VCC - 0.2 V.
     - Every circuit bench prints ``vbc_max_v``, ``vce_min_v`` and ``vce_max_v``.
   * - R3
     - A 1.6 Vppd fallback at 32 mA puts the output pair 0.5 to 0.66 V forward base to collector.
     - blocks the eye rows if taken
     - No fallback. The driver current stays at 21 mA and the eye is won with the taps.
     - ``lane`` Vbc print at typical; the eye rows at slow are *not built* (corners pending).
   * - R4
     - rsil CML loads are 1.49 times larger at slow, so the final mux edge grows to 26 ps and
       fixed-current stages change swing.
     - blocks the eye at slow
     - rppd for every CML load, ladder and bias resistor, rsil only for the back-termination.
     - Final-mux block bench at slow (``benches/ecl_back.sp``); the tap sweep at slow is *not built*.
   * - R5
     - No run made a trim code from the real logic at slow, cold, fast or for a mismatch sample.
     - blocks rlm and prbs_corners
     - Each bench fits the model at its own corner and runs the RTL around it.
     - *not built* (logic, model and ``rlm`` bench pending); the lane uses mid-scale code 32.
   * - R6
     - A decoder phase fixed over corners misses the slow eye, because the path from ck8 to the
       pad moves about 20 ps.
     - blocks prbs_corners
     - The decoder recovers its phase from the waveform and prints it.
     - ``tests/test_decoder.py`` (centred, quarter-UI offset, garbled record) and the phase
       printed by ``lane``.
   * - R7
     - The IBIS-AMI agreement row ran at the cold corner, for which no IBIS data existed.
     - blocks ami_agreement
     - A second [Model] from the cold run.
     - *not built* (IBIS pending).
   * - R8
     - The agreement rows compared a peak-distortion eye with a record eye, which differ by 25 to
       50% with no model error.
     - blocks the agreement rows
     - All eyes come from the same 140-symbol record and sampling rule.
     - ``tests/test_decoder.py`` case in which the record eye and the peak-distortion eye differ;
       the model's record eye through the same decoder (``model`` bench, ``tests/test_model_eye.py``);
       the AMI eye is *not built*.
   * - R9
     - The package drop was left out of headroom, and a bench clock at VCC - 0.8 V forward-biased
       the clock pair by 0.44 V.
     - degrades margin
     - Headroom against the die supply, bench clocks at VCC - 0.95 V into single-level ckbuf pairs.
     - ``lane`` runs with the package network and prints the worst Vbc; the cold operating point
       is *not built* (corners pending).
   * - R10
     - 140 symbols plus about 30 UI of pipeline and channel delay did not fit the transient.
     - minor
     - The lane transient covers the latency.
     - ``prbs_typical_count``.
   * - R11
     - The CMOS-to-ECL crossing was never exercised, because the lane starts at the lines.
     - degrades margin
     - The ``branch`` bench loads the branch with a level shifter and the first ECL latch.
     - ``branch`` bench, printing the crossing margin.
   * - C1
     - At slow the branch delay can push the line edge into the ck2 capture edge while the branch
       still counts no error at its own output, and the lane's line sources carry no delay.
     - blocks prbs_corners
     - ``branch.bit_errors`` is counted after the first ECL latch, its margins are rows of the
       project's own configuration, and the lane's line sources carry the measured branch delay.
     - ``branch`` bench and the rows ``branch_setup_margin`` and ``branch_hold_margin``. The
       bench showed the case at slow and cold (19 and 14 errors with ck2 at 400 ps), and the
       ck2 phase moved to 100 ps. The slow corner of the bench does not converge yet.
   * - C2
     - A tap map chosen for each corner is never simulated at the other corners, while the product
       runs one register setting everywhere.
     - blocks the eye and PRBS rows
     - One tap map for the channel, recorded in ``settings/tap_map.txt`` and used at every corner.
     - ``lane`` reads that file at every corner; the model sweep is *not built*.
   * - C3
     - The crossing from the gearbox on clk250 to the CMOS tree on ck250m has no phase and no output
       constraint, so the flow reports no slack on it.
     - degrades margin
     - A fixed phase between clk250 and ck250m, and output delays in the flow taken from the
       branch's measured capture window at each corner.
     - *not built* (logic and flow pending).
   * - C4
     - Static controls from 1.2 V logic reach the VCC blocks with no level shifter, so a pMOS switch
       at 2.2 V keeps 1.06 V of gate drive when it should be off.
     - breaks the switch matrix
     - ``static_ls``, an sg13_hv level shifter with VDD and VCC ports, on every tap enable and
       trim bit.
     - ``lane`` drives every enable and code bit through ``static_ls`` at the corner's VDD.
