Design review
=============

Every case of the design review of the sampler plan is listed here with its
severity, its fix or the reason there is none, and the test or run that covers
it. A case without a test stays open, with its row in ``signoff/pending``.
Severity is high where a row of the specification could pass or fail wrongly,
medium where a margin or a figure of the design notes was wrong, and low where
only a document or a report was affected.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - OR1
     - the alpha fit named devices and could not run on the extracted netlist
     - high
     - the fit reads the flat ``sha`` subcircuit with N brought out as a port
     - ``tests/fit.test`` fits both netlists (cases 5.5 and 5.6); C0 against
       the hand sum misses its band and is listed in ``lamhold:proof:c0_hand``
   * - OR2
     - the supply figure was negative
     - medium
     - ``benches/supply.sp`` prints idd_ma = -1000*avg(i(VDD))
     - ``tests/supply.test`` holds it within 10 % of the hand sum at tt
   * - OR3
     - a starved input follower voided the settling run
     - high
     - the settling bench prints the window length when the band is never entered
     - ``tests/settling.test`` cases 1.3 and 4 (a stand-in output that never
       enters the band reads the 40 ns window), and ``tests/faults.test`` case
       1.3 (the sized block with its sink cut to one finger reads 40 ns at tt
       on the schematic, where ``lamhold predict`` reports the acquisition
       unfinished in case 1.1)
   * - OR4
     - a pfet B_in could not be swapped in alone
     - medium
     - the polarity is chosen for the whole channel
     - ``bin/lamhold size`` sizes both channels and checks conditions 1 to 5 on
       each at all six level corners (``doc/sizing.md``); ``tests/levels.test``
       cases 11 take each condition just past its limit on the pfet channel
       and the nfet cases on the nfet channel; ``tests/sizer.test`` cases 8.3
       and 8.4 choose between unequal channels in both orders
   * - OR5
     - crossing corners could not be selected
     - medium
     - a crossing configuration of its own
     - open, ``lamhold:review:OR5`` (``signoff/sha-crossings.toml`` and one crossing run)
   * - LM1
     - a clocked reference hid an unfinished acquisition
     - high
     - the step is judged against a settled reference
     - ``tests/faults.test`` case 1.3: the cut-sink steps end 750 mV from
       their settled references at tt on the schematic. The settled
       reference also changed the clean block's figures, see RV1
   * - LM2
     - conditions 1, 3 and 4 were checked at the wrong corner
     - medium
     - they are judged at ss and ff, each at -40 C and 125 C and 3.0 V
     - ``bin/lamhold size`` judges conditions 1, 3 and 4 at the four ends and
       condition 2 at all six level corners for each channel (``doc/sizing.md``);
       the crossing runs are open with ``lamhold:crossings``
   * - LM3
     - the noise goal could not be read on the extracted netlist
     - medium
     - C_N from a one-frequency .ac on the extracted netlist, judged by a
       [[spec]] row of the project's own (the noise row), and .noise on
       the schematic only, with S2's pfet half alone
     - ``tests/fit.test`` case 5.2 (C_N against C_H and the hand sum);
       the noise row under ``signoff run`` at tt, ss_hot and ff_cold on the
       extraction (58.80, 64.20 and 54.82 uV against 320.6 uV, commit
       e924476); ``tests/noise.test`` cases 5.4 and 5.5 (the row's code on
       a stand-in against kT/C by hand) and case 10 (``lamhold predict``
       within 10 % of the row at three corners). hold_cap_quarter is not
       caught by the noise row but by hd3_model, see BU4
   * - LM4
     - pending rows for ldo and crossing misses broke the lock or CI
     - low
     - the rows carry the ``lamhold:`` prefix
     - ``signoff run signoff/sha.toml`` ends in SIGNOFF OPEN with ``lamhold:ldo`` and ``lamhold:crossings`` listed
   * - BU1
     - the input followers' offset used up the pedestal
     - high
     - B_in is sized by W*L for the pedestal budget (condition 5)
     - the pedestal row under ``signoff run`` with 40 samples at tt, ss_hot
       and ff_cold, and ``tests/pedestal.test`` case 5, which holds the 3 sigma
       of 40 samples on the schematic at tt (2.55 mV) within 50 % of the
       sizer's 3.25 mV
   * - BU2
     - feedthrough and pedestal conflicted at ss_hot
     - high
     - S1 is sized for feedthrough and B_in's hold current is checked (check 2b)
     - the feedthrough row under ``signoff run`` at ss_hot (-57.03 dB on the
       extraction), and ``tests/feedthrough.test`` case 5, where the
       prediction at ss_hot is 3.7 dB pessimistic against the schematic and
       is listed as ``lamhold:proof:feedthrough_ss_hot``
   * - BU3
     - the HD3 term was below what the bench could resolve
     - high
     - the hd3_model bench drives M from an ideal source at tight tolerances
     - the hd3_model bench prints the standard error at tt and fails when it
       is not 10 dB below the term (-141.0 dB against a -91.0 dB term on the
       sized block); alpha2_sign fails ``spec:hd3_model_sign`` and
       alpha2_doubled fails ``spec:hd3_model`` in the faults check
   * - BU4
     - a quartered C_H failed no row
     - medium
     - a noise goal on sqrt(kT/C_N) was planned; the noise row's allotment
       (320.6 uV) is too loose for it, and hd3_model, whose eq. 7 drops
       (1 + C0/C_H)^3, catches the quartered C_H
     - a copy with ``tests/faults/hold_cap_quarter.patch`` under
       ``signoff run --only drc,lvs,pex,spec`` fails hd3_model alone (-1.35
       to -4.66 dB at tt) while the noise row reads 108.5 to 118.9 uV, and
       the faults check of ``signoff run`` catches the fault on
       ``spec:hd3_model`` (commit e924476, design notes, section Noise)
   * - BU5
     - the bias cut could not push settle_ns past 5 ns
     - medium
     - ``lamhold predict`` confirms the cut before the fault is used
     - ``tests/faults.test`` case 1.1 confirms the cut at three corners before
       the patch is used, and since the settling repair ``signoff run``
       catches the fault on ``spec:settling`` (commit 6de7e84)

The lesser points of the first review were fixed in the plan. The 10 to 90 %
bandwidth is angular: ``bandwidth`` in ``lamhold/equations.tcl`` returns
ln 9/t_r in rad/s and ``bandwidth_hz`` about 0.35/t_r in Hz, held by
``tests/equations.test`` cases 6.1 and 6.2 and against an .ac run by
``tests/proof.test`` case proof-2. SciPy was missing on a new machine, so
``.ci/run`` installs NumPy and SciPy for ``tests/independent``. The datasheet's
quoting of characterisation runs and the comparison of the specification
with the lock are open with ``lamhold:views:datasheet`` and
``lamhold:tool:independent``.

Second review
-------------

Case 1 held for the plan. With M driven through the input follower's 1/gm, M
is no AC ground, so the noise of v_N in acquisition is kT over
C_P + C_H*C_M/(C_H + C_M), while S2 freezes the charge at N and leaves
kT/(C_H + C_P) in hold. A check of integrated v_N noise against kT/C_total
therefore fails a correct circuit by a ratio near 1.5, whichever clamp is used
for the run. ``tests/noise.test`` runs the case as resistors in
``tests/cases/sampled_noise.sp`` (C_H 0.5 pF, C_P 0.05 pF, C_M 0.3 pF) and gets
132.1 uV for v_N and 86.8 uV for the sampled charge over C_H + C_P, against
86.8 uV for kT/0.55 pF. ``bin/lamhold noise`` integrates
(C_H*(v_N - v_M) + C_P*v_N)/(C_H + C_P) of the block at three corners, with
C_H and C_P read in acquisition, and writes no file unless kt_ratio lies
within 10 % of 1. It reads 0.972, 0.972 and 0.969 at tt, ss_hot and ff_cold
(commit e924476), and ``tests/noise.test`` case 8.1 checks every written
file and case 5.2 the band just inside and just past each end.

Review of the hand-sized block
------------------------------

These cases were measured on the schematic of commit c2603ac, with tran steps
of 10 to 20 ps. The design notes describe each fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - HB1
     - the IBIAS line dropped 26 to 48 mV at each hold edge and recovered with
       about 27 ns, so the differential output still moved 0.36 to 0.68 mV
       between 10 and 40 ns after the hold edge
     - high
     - the B_in sinks are steered to V_X in hold on a gate line of their own
       (NSW), and the B_out sinks sit on a filtered line (NOUT) whose kick from
       OUT is cancelled through a small capacitor from PHB
     - ``tests/tail.test`` at tt, ss_hot and ff_cold (movement under 0.2 mV
       from 10 to 40 ns, within 0.1 % of the output step at 5 ns)
   * - HB2
     - the settling row read its band as 0.1 % of the held value
     - medium
     - the locked row now reads 0.1 % of the full-scale output step of the
       final value at the end of a 40 ns hold
     - ``signoff lock``; the settling bench is open in ``sha:spec:settling``
   * - HB3
     - N rose 21 to 85 mV above VDD for about 35 ps after each acquisition
       edge, because PHB kicked M up through S1 while N floated
     - medium
     - S2 now closes before S1 opens, so N is clamped when M is kicked
     - check 6a of ``bin/lamhold levels`` at six corners, with
       ``tests/levels.test`` cases 8.2 and 9.1
   * - HB4
     - the pfet half of S2 opened 100 to 230 ps after the nfet half, so PHAB
       and not PHA set the sampling instant
     - medium
     - PHAB now comes from the clock and PHA is PHAB inverted, so the pfet half
       opens first and the falling edge of PHA samples
     - check 6g of ``bin/lamhold levels``, with ``tests/levels.test`` cases
       8.7 and 9.2
   * - HB5
     - OUTN fell to 0.31 V at ss_hot early in acquisition, toward the triode
       edge of the B_out sink, and the levels were judged only statically
     - medium
     - check 6e judges the lowest OUT of a clocked run against the sink's
       vdsat, with 6b, 6d and 6f for the other extremes. OUT now falls to
       0.374 V at ss_hot, 145 mV above the sink's vdsat (``swing.sp``,
       ss_hot, commit bf45642)
     - checks 6a to 6h of ``bin/lamhold levels``, ``tests/levels.test``
       cases 8.1 to 8.13
   * - HB6
     - THD at 24 MHz at ss_hot fell from -66.0 to -63.0 dBc as the sample moved
       from 6 to 0.3 ns before the end of the hold, with V_B1 still rising by
       about 1.7 mV/ns
     - medium
     - the slow part of the V_B1 drift came from the IBIAS line of HB1. V_B1
       now moves 1.65 mV from 10 to 40 ns after the hold edge at ss_hot,
       against 6.30 mV before, and 0.04 mV from 20 to 40 ns (``tail.sp``,
       ss_hot, schematic of commits bf45642 and 32b7f29)
     - ``tests/tail.test`` prints the V_B1 movement; the thd bench measures
       THD at 4.9 MHz, and the sndr bench THD at 24 MHz on its twin records
       without noise, -65.64, -63.37 and -65.83 dBc at tt, ss_hot and
       ff_cold (``signoff run`` at commit 7577ed0)

Review of the sized block
-------------------------

These cases were measured on the sized block of commit cc27ae8, on the
schematic and on the extraction that ``signoff run`` makes, with decks kept
outside the project. The project's own benches are to reproduce or explain
the figures, and a case stays open in ``signoff/pending`` until its test or
run exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - RV1
     - settling takes 6.51 and 6.20 ns at ss_hot on the extraction against
       the 5 ns row, and 4.42 ns on the schematic
     - high
     - split the settling time into its parts and size by them, with the
       layout's capacitance at OUT, M and N as an allowance (the repair of
       settling)
     - the settling row under ``signoff run`` on the extraction at three
       corners, met after the phase generator was shortened, V_B2's
       decoupling doubled and V_B1's buffer doubled; the split is
       ``bin/lamhold split`` (``benches/split.sp``, ``tests/split.test``) on
       the schematic and the extraction, in the design notes, section
       Settling split
   * - RV2
     - the extracted channels differ: a pedestal mean of -1.4 to -2.1 mV
       against +0.35 mV on the schematic, a DC offset of the held samples
       and C0 at N of 88 fF against 46 fF
     - high
     - mirror the two channels' routes and shorten M and N (the floorplan
       repair)
     - the pedestal row at three corners on the extraction; with channel N
       drawn as the flipped copy of channel P and M, N and OUT short (the
       floorplan repair) the extracted pedestal without mismatch is zero
       as on the schematic, the 40-sample means are -0.031, -0.025 and
       -0.034 mV against -0.133, -0.135 and -0.133 mV on the schematic, the
       DC offset of the held samples is under 0.1 uV and C0 at N is the
       same in both channels (design notes, section The floorplan repair on
       the extraction); ``tests/layout.test`` checks the mirror in the
       drawn block
   * - RV3
     - the THD prediction takes eq. 7 alone and leaves out the followers'
       HD3
     - medium
     - add the followers' distortion to the prediction and the THD rule
     - ``tests/followers.test`` case 5.1 holds the prediction with the
       followers to the thd bench on the schematic at tt within 3 dB, and
       the sizer's THD rule takes the followers' HD3
   * - RV4
     - the settling prediction starts at S1 closing and leaves out the
       phases, M's move and the kicks of the bias lines
     - medium
     - the prediction starts at the CLK edge and takes the parts that the
       split of RV1 shows
     - ``tests/settling.test`` cases 6.1, 6.3 and 6.4 hold the prediction
       from the CLK edge against the settling bench on the schematic at tt,
       ss_hot and ff_cold, and ``tests/predict.test`` cases 2.4 to 2.9 hold
       the new term of V_B1's tail by hand
   * - RV5
     - NOUT recovers with about 0.6 us, so held-sample figures read after
       12 periods differ from those after 150, and the supply bench averages
       from 40 ns
     - medium
     - the held-sample benches prove their record stationary, or the line is
       made fast
     - NOUT has a diode of its own and settles within two periods
       (``tests/tail.test`` case 6 at three corners), the thd bench fails a
       run whose two records differ by more than 0.1 dB on THD or HD3 and
       passes at every corner, and the supply bench averages after the same
       warm-up and prints the early window beside it
   * - RV6
     - the distribution's python3 refuses ``pip install`` outside a virtual
       environment, so CI stops on such a machine
     - low
     - NumPy and SciPy go into ``build/venv``, made by ``make venv``, and
       ``.ci/run`` installs ``python3-venv``
     - ``.ci/run`` on a clean clone with ``/usr/bin`` first on PATH (the
       closing note of this change gives the run)
   * - RV7
     - the supply bench drove 2.0 V where the sizes give 1.95 V
     - medium
     - every testbench takes vcm, amp and ibias from the sizes through
       ``lamhold_levels`` in ``xschemrc``, and ``make benches`` refuses a deck
       that disagrees
     - ``tests/bench.test`` cases 1.1 to 1.5
   * - RV8
     - 150 warm-up periods on the extraction cost about 450 s a run, more
       than the CI budget holds at three corners
     - medium
     - NOUT's time constant comes down, so a short warm-up is stationary,
       and each bench change closes only with CI inside 60 minutes on two
       processors
     - ``taskset -c 0,1 bash .ci/run`` at each change; with the thd bench
       and the sndr bench, each with 20 periods of warm-up, it ended in
       2630 s on a clean clone of commit 7577ed0, with the sndr bench at
       75 to 86 s a corner against the thd bench's 69 to 77 s (design
       notes, section SNDR)
   * - RV9
     - one repair issue held the design, the layout and the crossings
     - low
     - the design repair, the layout repair and the crossings are separate
       pieces of work
     - no test applies, since this is the order of the work
   * - RV10
     - the pedestal's mismatch ran at the typical corner only
     - high
     - the locked pedestal row runs its 40 samples at tt, ss_hot and ff_cold
     - ``signoff lock`` on the copied limits, and the pedestal row under
       ``signoff run`` at three corners
   * - RV11
     - a bias cut chosen to leave acquisition unfinished at ss_hot only
       fails settling only where the clean block already fails it
     - medium
     - follower_bias_cut cuts the B_in sink to one finger, which ``lamhold
       predict`` finds unfinished at every corner
     - ``tests/faults.test`` case 1.1 at three corners, and the fault caught
       on ``spec:settling`` by ``signoff run``, where the clean block meets
       the row at every corner (commit 6de7e84)
   * - RV12
     - the design repair came before the thd bench, although it re-sizes the
       followers that set THD
     - low
     - the thd bench comes before the repair
     - no test applies, since this is the order of the work

Review of the hold benches
--------------------------

These cases were found on the block of commit b12815e and in a reading of
the plan of the next issues. A case stays open in ``signoff/pending`` until
its test or run exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - RV13
     - the pedestal sigma of the schematic and of the extraction differ by
       about 20 %, either way with another seed, within two standard
       errors of 40 samples
     - low
     - 200 samples at tt on both netlists before a difference of sigma is
       laid to the layout, and the standard error beside each sigma
     - open, ``lamhold:review:RV13``
   * - RV14
     - the sndr bench cannot borrow the thd bench's stationarity and
       purity checks once trnoise sits on the held tone and ahead of the
       pins
     - high
     - steady state proven on the tone or a noiseless twin record, purity
       read at the ideal sources ahead of the trnoise
     - the sndr bench holds the tone of every record to the twin's and the
       twin's two records to each other (``tests/sndr.test`` cases 4.1 to
       4.3), reads the input at the ideal sources (case 5.6), and is
       steady at tt, ss_hot and ff_cold under ``signoff run`` (commit
       7577ed0)
   * - RV15
     - a [[goal]] cannot read a bench figure at every corner, since
       ``signoff`` runs a bench only for a row that names it
     - medium
     - the noise figure is a [[spec]] row of the project's own in
       ``signoff/sha.toml``, with its maximum at the sizer's allotment
     - the noise row judged at tt, ss_hot and ff_cold under ``signoff run``
       (commit e924476), and ``tests/noise.test`` case 11 holds its maximum
       to the sizer's allotment
   * - RV16
     - a fault command cannot read the report of the run that plants it
     - medium
     - best_corner_as_worst runs on a committed case of a named run, and the
       live comparison runs in ``make test`` after ``signoff run``
     - open, ``lamhold:review:RV16``
   * - RV17
     - an aperture ended by a slow gate edge is not the paper's sampling
       window
     - medium
     - the rc_sampler gate is a pulse of width tau2 with short edges, and C
       is reset ahead of each window
     - ``tests/rc_sampler.test``: the ideal-switch stand-in reads t_r
       within 1 % of 1.12 ns and a plateau of 0.777 (cases 1.1 and 1.2), the
       gate-edge form reads 2.49 ns and fails the rc_rise row (case 1.3),
       and windows 5 % short of and past 11 ln 2 leave more and less than
       2^-11 (case 1.4); the bench itself is judged by the rows rc_rise,
       rc_plateau, rc_bandwidth, rc_settle_short, rc_settle_past and
       rc_strobe at tt, ss_hot and ff_cold under ``signoff run``
   * - RV18
     - a crossing run without mismatch shows a pedestal of zero by symmetry
     - medium
     - every crossing runs the pedestal with its 40 samples
     - open, ``lamhold:review:RV18``
