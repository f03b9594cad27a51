Design review of pecdac8
========================

The plan of pecdac8 went through a design review before design work began, and a second review
of the plan and the specification followed. Each row below is one finding,
with its failing case, what was changed and the test or run that covers it.
A row whose test is not built yet says so and names the part of the plan that
will build it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - One P-side MSB unit moved to a dummy gives only -0.5 LSB of
       differential DNL, so a planted fault passes a differential-only
       figure.
     - serious
     - dnl and inl are the worst of VTOPP - VTOPN and of each side's array
       alone, each in its own average step.
     - Not built yet. The linearity bench and its post script, with the
       127-unit weights expected at -1.0 LSB, and the fault
       msb_unit_to_dummy come with the benches stage (Verification,
       Benches and Faults).
   * - 2
     - The DC operating point of .noise leaves the boost capacitor
       uncharged, so the boosted gate sits near 0 V and the integrated noise
       reads about 400 times low.
     - serious
     - The noise bench holds each boosted gate at VIN + VDD with a bench
       source and fails unless each top plate is within 1 mV of its input.
     - ``make check-sizing`` holds sqrt(2kT/C) against .noise of the
       extracted pair with each gate net held at VIN + VDD, and stops the
       figure unless each top plate is within 1 mV of its input and each
       gate VDD above it: -5.7 to -7.9 % over the five corners, limit 20 %
       (doc/sizing_checks.md). The noise bench of the block is not built yet
       (Verification, Benches).
   * - 3
     - Returning the code to mid puts each top plate back at its previous
       sample, so sampling VDD after 0 V puts 2.52 V between the boosted
       gate and the channel at ff_hot.
     - serious
     - Each conversion opens with 15 ns of RESET before SAMPLE; the
       device_stress row judges the largest gate-to-source or gate-to-drain
       voltage.
     - The cell alone: the row bootsw_stress (four cells wired as the
       block's switches, through wake, reset, -FS and +FS) gives 1.78 V at
       worst, at ff_cold. Sampling VDD onto a plate left at 0 V, the case the
       reset removes, would put VIN + k*VDD = 2.42 V across the main switch
       at ff_hot. The block's stress bench is not built yet (Verification,
       Benches).
   * - 4
     - Both inputs at 0 V put one top plate at -0.3 V on the first trial,
       where the off nfets leak about 1.5 LSB in one bit period at ff_hot.
     - moderate
     - The input common mode is limited to VCM +/- VDD/4; the droop bench
       holds at the common-mode edge with one top plate at 0 V.
     - Not built yet. The droop bench comes with the benches stage
       (Verification, Benches).
   * - 5
     - A real boost capacitor shares its charge with the gate, and k = 0.8
       gives 8.9 kOhm.um at ss_cold and 10.4 at ss_hot; the plan had
       assumed an ideal gate.
     - moderate
     - The boost capacitor is sized for k >= 0.9. After the first extraction
       gave k = 0.77 at ff_hot with a 12 um capacitor, the gate-node devices
       were placed together, the gate and top-plate tracks were spaced from
       other nets and the capacitor grew to 16 um.
     - The row bootsw_boost holds k at 0.9 or more on the extracted cell at
       every corner (0.922 at ff_hot to 0.945 at ss_cold after the redrawing
       below). ``make check-bootsw`` holds the extracted cell's Ron against a
       DC operating point of the schematic's switch at the extracted k,
       within 10 %, at every corner and at VIN = 0, VDD/2 and VDD. The block's
       wake row is not built yet.
   * - 6
     - The kit's plain ss and ff sections carry nominal capacitors, so a tool
       that loads only them sizes with 9.24 fF units where signoff uses
       11.24 fF at ss_cold; a Monte Carlo in a plain section has no spread.
     - moderate
     - Corners are built from the process, res and cap keys of the limits
       file.
     - ``pecdac characterise`` stops unless the 2 x 2 um unit reads 7.52,
       9.24 or 11.24 fF within 1 % at each corner's cap level, as
       tests/core/test_cap_corners.py also holds. The Monte Carlo of 200 units in
       the tt_mm section gives sigma(dC/C) = 0.225 % and A_C = 0.450 %·um;
       a spread of zero or from one sample is an error
       (tests/pecdac8/test_characterise.py).
   * - 7
     - A full-scale MSB step slews and settles in about 6 tau, so sizing at
       the 3.21 ns bound fails the 20 ns row once the driver delay is added.
     - moderate
     - Large-signal effective resistance at ss_cold, design margin of at
       least 1.4, and a size is accepted only when the MSB transient agrees.
     - The inverter table is a full VREF step at every corner, and sizing
       binds at ss_cold for the pfets. ``make check-sizing`` holds the MSB
       path's tau against a transient of one side's sized array at
       ss_cold: the rising edge, which binds, settles in 13.0 ns with tau
       +12 % from the prediction. The falling edge is 33 % faster than
       predicted and stands as a listed miss in signoff/pending. The settle
       bench is not built yet (Verification, Benches).
   * - 8
     - A 3.5 um pitch of generator MIM units fails Magic's full rules, and
       met3 bit wires between units need about 5 um.
     - moderate
     - The pitch comes from a DRC run of a small array, and bit nets run on
       met2 under the bottom plates.
     - ``pecdac pitch`` runs Magic's full rules on a study array of the same
       generator and measures 5.120 x 3.745 um (doc/array_pitch.md); signoff's
       drc, lvs and pex pass on the study cell pecdac8_pitch and on
       pecdac8_array at 5.12 x 3.75 um, and tests/pecdac8/test_pitch.py fails a design
       pitch under the measured one.
   * - 9
     - Dropping ln2 from the -3 dB form was said to undersize the switches.
     - rejected
     - None: the bound tightens to 2.22 ns and the switches grow in either
       form.
     - tests/core/test_relations.py holds the hand values 3.21 ns and 49.6 MHz.
       The fault settle_ln2_dropped runs the sizing test against the hand
       value (test_hand_settle_bound in tests/pecdac8/test_sizing.py). Without ln2
       every bottom-plate device above the least width grows 1.44 times, the
       MSB pfet from 17.11 to 24.68 um.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - No row checked that the sampling switch acquires the input in the
       85 ns of SAMPLE. With a weak boost the top plate is still about
       10 LSB short at ss_hot while every locked row passes.
     - serious
     - A binding row of the project's own, acquire: RESET for 15 ns, then
       SAMPLE for 85 ns through the extracted boost cells into 3.2 pF per
       side, each top plate starting at the rail opposite to its input, for
       +FS and -FS, at most 0.5 LSB.
     - signoff row acquire (benches/acquire.sp), read 20 ns after SAMPLE
       falls so that it holds the charge injection and the turn-off: 0.041
       LSB at worst, at ss_hot.
   * - 2
     - The plan did not say when the code returns to mid. If B still holds
       the last code at RESET and returns to mid only with SAMPLE, the top
       plate is pushed to about 0 V and the boosted gate sits 2.4 V above
       it at ff_hot.
     - serious
     - B must be at mid code from the rising edge of RESET until SAMPLE has
       fallen (doc/pecdac8.md, Operation).
     - The cell alone: the gate rises to VIN + k*VDD = 2.42 V at ff_hot
       (k = 0.922 from the row bootsw_boost) over a plate at 0 V, so the case
       holds for the plan and the timing rule is needed. The first drawing of
       the cell read 2.14 V in the same case. The datasheet and the Verilog
       model are not built yet (The sizing tool, views).
   * - 3
     - Waking from power-down with the last code held steps a leaked top
       plate below ground, and the rising reset gate then sees more than
       1.95 V.
     - serious
     - B returns to mid code before PD rises and stays there through the
       wake reset (doc/pecdac8.md, Operation). The stress bench is to add a
       wake from leaked top plates.
     - The cell alone: a plate at -VDD/2 under a reset gate at VCM + k*VDD
       sees 2.42 V at ff_hot, and the first drawing of the cell read 2.00 V
       at ff_hot and 2.03 V at ff_cold in that case, so the case holds for
       the plan. The row bootsw_stress wakes the cells from plates leaked to
       their inputs at the rails. The block's stress bench is not built yet
       and the case stands in signoff/pending.

Boost switch after its first drawing
------------------------------------

The first drawing of pecdac8_bootsw was run again on its extracted netlist
and gave four more cases. Each is now a row of the cell in
signoff/pecdac8.toml that signoff judges at every corner (tt only for
leakage). Figures before and after come from the same benches on the
extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With PD high one cell drew 2.55 nA at tt, nearly all of it through
       the lvt transfer pfet MT with VDD across it at Vsg = 0, so four cells
       took the whole 10 nA of the block's pd_leakage row.
     - serious
     - Every pfet that holds VDD across it in power-down is a standard
       pfet_01v8 at L = 0.18 um, MT among them (5 um wide).
     - Row bootsw_pdleak, at most 0.5 nA at tt: 0.017 nA. Fault
       leaky_transfer_pfet puts the lvt MT back and fails it.
   * - 2
     - The switch stayed on 10.7 ns after SAMPLE fell at ss_cold, and a
       bit-6 step 2 ns after the edge moved the held plate by 20.5 LSB. EN
       reached the gate pulldown through three gates with weak pullups, MXG
       held X at P while MGD drained G, and long channel wires loaded every
       control net. The turn-off moved by 3.6 ns with the input.
     - serious
     - ENB = NAND(EN, ENI) starts the pulldown one gate after EN falls, MB0
       (4 um) pulls P and with it G down first, and the link columns of the
       layout stay within each net's own span.
     - Row bootsw_turnoff, at most 2 ns: 1.35 ns at ss_hot, 0.63 ns between
       the inputs. The same bench's step_error_lsb stays under 0.0002 LSB.
       Fault weak_gate_pulldown fails the row. The first-step rule is in
       doc/pecdac8.md.
   * - 3
     - The gate took 7.5 ns after PD fell to reach 90 % of IN + VDD at
       ss_cold, against the 10 ns that the wake budget gives the boost
       start-up. ENI had one series pullup pair and about 25 fF of wiring.
     - moderate
     - ENI = NOR(ENN, PD) rises first and ties X to P, ENB falls a gate
       later; wider NOR pullups, MGU and MBIN, and shorter control wiring.
     - Row bootsw_wake, at most 5 ns: 3.98 ns at ss_cold.
   * - 4
     - MGR's drain-source reached 1.88 V at ff_cold at turn-off, not the
       1.76 V at ff_hot that the pending list quoted, and a faster turn-off
       raises it.
     - moderate
     - MB0 pulls P down harder than MGD pulls Y, so G falls with P through
       MT before MGR holds the difference.
     - Row bootsw_stress, at most 1.95 V over wake, reset, sample and
       turn-off of four cells: 1.78 V at ff_cold (MGR, drain to source).

Sizing from the characterisation
--------------------------------

The first run of the sizing stage on the extracted pecdac8_bootsw gave one
more case. The figures come from ``pecdac size`` on the tables of
``pecdac characterise`` (doc/sizing.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The IN and OUT tracks of the cell's wiring channel ran side by side,
       and the extracted off capacitance from IN to OUT was 4.9 fF. A
       full-scale input move over the 500 ns hold then fed 2.8 mV onto each
       held plate at ff_hot, and the droop estimate of both sides came to
       0.60 LSB with the 2 um unit, over the 0.5 LSB droop row. The sizing
       answered with a 4 um unit (0.17 LSB), on which tracking needs a
       6.1 um switch, and stopped because the drawn switch is 2 um.
     - serious
     - The VSS track runs between IN and OUT. The coupling fell to 0.7 fF
       and the droop estimate to 0.11 LSB at ff_hot, so the 2 um unit stands.
     - The droop budget of the sizing (0.25 LSB for leakage and
       feedthrough) on every build. The block's droop row is not built yet
       (Verification, Benches).

Array after its first drawing
-----------------------------

The first drawing of pecdac8_array was extracted with ``signoff extract``
and its bit weights measured by ``pecdac weights`` (doc/array_weights.md).
It gave one more case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The top plates of each column were joined by a met4 strap over the
       top contacts, which crossed every y-gap above the bit tracks. Each
       bit gained parasitic weight in proportion to the length of its tracks
       for each unit, so the MSB, whose tracks are short for each unit, came
       out 0.19 units light on each side. By hand from those weights that is
       about -0.37 LSB of DNL at mid code before any mismatch, against the
       0.2 LSB that the sizing leaves for weight errors under the 0.5 LSB
       row.
     - serious
     - The top contacts reach on met4 to a via4 in the x-gap, where no track
       runs, and each row joins on met5. Each track dives to a met1 bridge
       under every y-gap, covered by a VSS met2 strip, and the nets with the
       fewest units take the middle track positions. The pitch grew from
       5.0 to 5.12 um in x. The largest deviation fell to -0.022 units.
     - ``pecdac weights`` on every build, which also holds each net against a
       hand count of units plus the fringe of one unit within 1 %. The dnl
       and inl rows are not built yet (Verification, Benches).

Third review, of the landed sizing and array
--------------------------------------------

A review of main after the array landed ran the sizing on the extracted
pecdac8_array and tried the stages on stale inputs. The figures after the fix
come from ``make build`` and ``make check-sizing`` (doc/sizing.md and
doc/sizing_checks.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - The inverters were sized for their units in series with the side
       plus 300 fF. The extracted array adds 199 fF from bp7 to VSS, 213 fF
       to the other bit nets and 1.1 fF of fringe a unit, so bit 7 drives
       1216 fF at cap high against the 787 fF of the sizing. With those
       widths on the extracted array the MSB settled to 0.5 LSB in 20.1 ns
       rising and 19.5 ns falling at ss_cold, and the MSB cross-check,
       which ran on ideal capacitors, passed.
     - serious
     - The unit is chosen first, on its units and the two switch cells.
       The array is then drawn and extracted, and ``pecdac size`` takes
       each bit's load from that extraction: its units and fringe in series
       with the rest of the plate, and its parasitics to VSS and to the
       other nets, scaled with the corner's unit. The top plate carries the
       extracted array, two switch cells from their characterisation and
       50 fF of wiring. The MSB pfet grew from 9.36 to 15.93 um.
     - ``pecdac size`` runs every bit's step on the extracted array with the
       sized inverters at ss_cold and stops on a residue over 0.05 LSB 20 ns
       after the edge: 0.0026 LSB at worst, on bit 7. ``make check-sizing``
       holds the MSB's tau within 20 % on the rising edge (+9.6 %) and the
       settling of VTOPP - VTOPN within ln(2^9) target taus, 14.29 ns, on
       both edges: 11.43 ns falling and 11.71 ns rising. The same check holds
       each net's load against an AC run of the extracted array within 1 %.
       tests/pecdac8/test_loads.py, tests/pecdac8/test_steps.py and tests/pecdac8/test_sizing.py.
   * - 14
     - ``size``, ``check-sizing`` and ``weights`` reused tables, an
       extraction or a sizing made from an older design file and exited 0.
       After boost_side went from 20 to 25 um, ``size`` still reported the
       20 um capacitor as drawn and checked, and ``check-ring`` read a stale
       GDS as 132 site failures.
     - serious
     - Every stage refuses an input that is missing or older than a file
       it was made from, names both in one line and exits 2
       (src/pecdac/core/fresh.py).
     - tests/pecdac8/test_cli.py, section STALE INPUTS: each product of ``unit``,
       ``pitch``, ``array``, ``weights``, ``size``, ``check-sizing`` and
       ``check-ring`` made older than each of its sources, as old as them,
       and missing.
   * - 15
     - The ring check stopped at met4, so a via4 from the VSS met4 of the
       dummy at site (5, 0) up to the vtopp met5 strap passed. It never tied
       the ring's net to the vss port, so the array passed without its vss
       label or with the label moved onto bp7. It judged only the dummy
       sites, so it passed with the active unit at (8, 8) removed (629
       capm) or moved by 0.5 um. A missing MSB unit is 0.8 % of its bit,
       inside LVS's 1 % and the weight check's 1 %.
     - moderate
     - via4 and met5 are in the check's stack. The ring's net must be the
       net under every vss label, and no other label and no active unit's
       plate may be on it. Every site of the grid, active or dummy, must
       hold exactly one capm within 0.01 um of its centre.
     - tests/pecdac8/test_ringcheck_drawn.py edits copies of the array that
       ``make build`` drew, one case each: the via4 short, the vss label
       removed and moved onto bp7, the unit at (8, 8) removed and moved by
       0.5 um. tests/pecdac8/test_ringcheck.py holds the same cases on a small
       synthetic array.
   * - 16
     - ``python3 -m pip install -e .`` under Debian's /usr/bin/python3
       stopped with "externally-managed-environment", so ``make`` stopped
       at its first step on a machine without a user-installed Python.
     - moderate
     - ``make`` makes a virtual environment in .venv from ``python3`` (or
       ``PYTHON``) and runs every command of the project's own Python in
       it.
     - .ci/run makes the environment from /usr/bin/python3 and runs every
       target through it.
   * - 17
     - boost_side = 1e6 wrote a netlist with a 1e6 um capacitor and a GDS
       whose capacitor the kit's generator clamped at 30 um, both with exit
       status 0. switch_w = 1e30 and pitch_x = 1e30 crashed Magic with -11,
       bits = 2000 ended in an OverflowError, an unknown key in [bootsw]
       was dropped, and a binary design file gave a decode error that did
       not name the file.
     - moderate
     - The design file is checked whole when it is read, before anything
       is written. Each size is bounded by the kit: the MIM side by wmax and
       lmax of the generator's defaults (30 um), a device width by the
       generator's guard-ring check (28 um), a length or width by the top of
       the models' last bin. The array's extent stays within a GDS
       coordinate, the bit count within the placement the tool computes at
       load (12 bits), and each column of the placed halves within the 8
       bit track positions of the array generator. Unknown keys are refused
       in every section and at the top level, and a file that is not UTF-8
       names itself.
     - tests/pecdac8/test_design_file.py: the five cases through the command line,
       each with exit 2, one line and no file written; each bound at its
       value and just past it; the track positions of 9 and 12 bit halves
       that fit and that crowd a column.
   * - 18
     - With the switch off and PD low the boost cell drew 1.5 uA from VDD
       at ff_hot (2.9 nA at tt) through its 6 um lvt pfet MOP, which held
       about half of VDD while MDP passed its current. No row covered it.
     - moderate
     - MOP is a standard pfet_01v8 at 6/0.18 um, the device of MDP. The
       extracted cell draws 7.0 nA at ff_hot, spread over MOP, MGU, MT and
       MXP. The wake at ss_cold grows from 3.98 to 4.64 ns against 5 ns, and
       every other cell row moves by under 0.06 ns or 0.001 of k. A 12 um
       MOP gave back only 0.12 ns of wake and lost 0.005 of k, so it was not
       taken.
     - ``pecdac check-bootsw`` measures the hold current of the extracted
       cell at every corner and gives it by device in doc/bootsw.md. The
       figure has no limit in the specification and is reported only.

Third review, further cases
---------------------------

Two more cases came out of the same review, from trying the flow on a fresh
clone and from reading the cells' streams.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - ``make check-bootsw`` without a signoff run rewrote the committed
       doc/bootsw.md without its signoff section, so a plain check left the
       work tree dirty, and CI always did.
     - minor
     - ``check-bootsw`` and ``check-sizing`` write under build/doc/.
       ``make docs`` copies both reports into doc/ and refuses a bootsw
       report without the cell's signoff rows. The README gives the order.
     - .ci/run runs both checks and leaves doc/ as committed.
   * - 2
     - Magic wrote a boundary (235/4) only for the kit's device subcells, so
       pecdac8_bootsw had shapes down to y = -8.7 um under a boundary from
       0.265 um, and pecdac8_array down to -12.7 um under -1.2 um. A placer
       that trusts the boundary would overlap the cells in pecdac8.
     - moderate
     - Each drawn cell gets a FIXED_BBOX around every shape of its stream,
       subcells and the implants of the stream included, in a second short
       Magic run. The boundaries are now (-1.055, -8.700) to (72.070,
       21.400) um for pecdac8_bootsw and (-2.425, -12.705) to (177.965,
       66.175) um for pecdac8_array.
     - ``pecdac layout``, ``pitch`` and ``array`` fail a cell whose shapes
       stick out of its boundary (src/pecdac/core/boundary.py);
       tests/core/test_boundary.py holds a shape 0.005 um past each edge.

Block after its first drawing
-----------------------------

pecdac8 was drawn whole from the sizing, extracted with ``signoff extract``
and run once through a conversion at tt (``pecdac check-conversion``,
doc/conversion.md). These cases came out of that work and of the tests
written with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The inverters are sized on the bit-net loads of the array alone, and
       pecdac8_drive adds its own wiring to each bit net: 10 fF on bp7 and
       4.7 fF on bp0 in the extracted block. The time constant of bit 0
       grows by about a tenth, to about 2.5 ns at ss_cold, inside the
       3.21 ns bound but past the target that the margin of 1.4 sets.
     - minor
     - The drive cell is drawn from the sizing, so its wiring cannot enter
       the same sizing run without a second pass. ``pecdac check-sizing``
       now scales each bit's time constant by the wiring that the extracted
       block adds and holds it against the bound: 2.48 ns at worst, bit 0's
       pfet.
     - ``pecdac check-sizing`` on every CI run (doc/sizing_checks.md). The
       settle row on the extracted block is not built yet (Verification,
       Benches).
   * - 2
     - The extracted ideal of the conversion check first added the boost
       cells' whole output capacitance from the sizing to a plate that the
       block's netlist already carried with their output wiring, about
       19 fF counted twice, and trial 2 read -0.40 LSB.
     - minor
     - The ideal adds only the cells' device part, the sizing's figure less
       the output wiring of the extracted boost cell.
     - ``pecdac check-conversion`` on every CI run; every trial within
       0.11 LSB.
   * - 3
     - ``pecdac block`` checked the freshness of one array and boost-cell
       layout and drew from another when ``--build`` was not build/, and
       a sizing.json without a gating stage or with a width that was no
       positive number ended in a traceback.
     - minor
     - The command draws from the files it checks, and read_sizing checks
       every stage and width it draws with.
     - tests/pecdac8/test_cli.py and tests/pecdac8/test_block.py
   * - 4
     - The LEF gave no pin a direction or use, so its readers took vdd
       and vss for signal inputs.
     - minor
     - The LEF stage sets each port's class and use and reads them back.
     - tests/pecdac8/test_lef_pins.py
   * - 5
     - doc/pecdac8.md timed the first step from the SAMPLE pin, which
       the gating cell delays before EN, and claimed no power-down current.
     - minor
     - The rule counts from EN; power-down draws leakage (row pd_leakage).
     - No run yet.

Review of the package split
---------------------------

One reviewer read the plan's code organisation against the flat package
that it reorganises. The rows keep the review's numbers. The split moved
the files and changed no figure: every committed netlist and bench, the
built LEF, the extractions and the signoff values came out byte for byte
as before, and the signoff run gave the same items (7 of 16 spec rows,
7 of 7 faults).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - The fault settle_ln2_dropped runs one test file by path and expects
       its FAILED line, so moving the tests would leave pytest with no such
       file and signoff would count the fault as uncaught. About 20 test
       files took the repository root from their own path.
     - serious
     - The tests moved to tests/core/ and tests/pecdac8/ with their path
       constants. Every [[fault]] entry's patch, command and expected line
       was rewritten for the new paths, each patch keeping its first lines.
     - tests/pecdac8/test_fault_entries.py holds every patch (it applies
       with ``git apply --check`` and says it is a deliberate test bug),
       make target, test path, -k selection and expected line of
       signoff/pecdac8.toml against the tree; signoff faults, 7 of 7.
   * - 25
     - The runner looked templates up by bare name in one folder, and only
       the top package's templates were package data.
     - serious
     - The runner takes the template folder from its caller and refuses a
       bare name without one. Each subpackage keeps its templates beside
       its code and lists them as package data.
     - tests/core/test_package_data.py builds a wheel, installs it outside
       the repository and renders a template of core and one of pecdac8
       from it; ``make build`` on a clean clone in .ci/run.
   * - 26
     - A second block with the same commands, outputs and run names would
       break the parser and overwrite pecdac8's files, which would then
       pass pecdac8's freshness checks.
     - serious
     - pecdac8 keeps its command names, build paths and run names. The
       core sweeps take the devices, corners, levels, output folder and
       run-name prefix as arguments, and each block adds its commands from
       its own table.
     - tests/pecdac8/test_characterise.py drives the whole
       characterisation through the core sweeps and holds its run names;
       tests/pecdac8/test_cli.py holds the command names of every block
       apart. trimdac5's own names come with its first stage.
   * - 27
     - doc/sizing.md and doc/array_weights.md name their generator's path,
       so byte for byte could not hold after the move.
     - moderate
     - That line is the one change, regenerated in the same commit. The
       design read by pecdac8's design module keeps the path as given.
     - signoff rebuilt, 9 of 9 items.
   * - 28
     - trimdac5's banded networks use the drawn boost cell and its hold
       bench, which the plan had put in pecdac8, and the trim study needs
       per-sample MSB weights that no stage writes.
     - serious
     - The boost cell's generator, its characterisation and its hold bench
       live in core under the cell's present name.
     - tests/core/test_imports.py holds that no core module imports a
       block, that no block imports another and that no modules import
       each other round a loop, with planted packages that break each rule.
       The per-sample weights come with the linearity bench, which is not
       built yet (Verification, Benches).
