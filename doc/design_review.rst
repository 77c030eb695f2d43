Design review
=============

This table follows the findings of the *Design review of the daxlate plan*,
one row for each of its eleven findings, a second table follows the nine
findings of its second round, a third the findings of its third round
that the sweep bench and CI cover, and a fourth those of its fourth round
that the shifters' re-sizing, the engine's tied gates and the island_off
bench cover. For each we state the case that
fails, how severe it is, what the design does about it and which test or
run shows that the fix holds. Where nothing covers a finding yet, the row
says so and names the part of the library that will.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - The minimality proof at W - 1 runs out of time. With a pairwise
       non-overlap encoding, the proof one site below the bound grows about a
       hundredfold for every two devices past ten in a band, and a flip-flop
       band has about eleven devices. An unknown result fails the build.
     - high
     - Each band is a row of ordered slots with a one-hot device assignment,
       identical devices are ordered, and a strip-count lemma from Boost Graph
       bounds the width. The search starts at the widest band with the VDDL
       column. The proof is required on the central and single-bit cells
       only, and multi-bit cells are tiled from the proven slice.
     - The engine's unit test of the strip lemma against brute force, and the
       engine report of daxlate_lshc_1 with sat at 20 sites and unsat at 19.
       The proof study on the transistor list of sg13g2_dfrbp_1 (*Proof study
       on a flip-flop's transistor list*) found every check done in under half
       a second, and also found that list unroutable in the present channel
       model, so the proof report of daxlate_lsdfrbp_1 itself is not covered
       yet and comes with that cell and its routing change.
   * - 2
     - A Metal1 stub can cross another net's segment in the channel, which
       only LVS would see as a short. A vertical constraint graph built before
       solving either refuses routable cells or misses the real cycle, since
       it depends on where the devices land.
     - medium
     - A stub that ends on a track forbids other nets' segments on every track
       it passes at that column. Vertical constraints are encoded in the
       problem, conditional on slot and flip, and Boost Graph checks the
       solved model for cycles, open nets and shorts. The model check then
       checks the drawn shapes for shorts and spacing (row 12).
     - The engine's unit case with a crossing stub, which the encoder and the
       model check must both refuse, and signoff's LVS of every cell, now
       daxlate_lshc_1.
   * - 3
     - pdngen cannot reach a Metal2 VDDL pin of a core cell, with or without a
       Metal2 to Metal3 connect, and a macro grid ignores core cells.
       Full-height VDDL pins of cells in neighbouring row pairs one site apart
       would meet 0.18 um apart, under the 0.21 um Metal2 spacing.
     - high
     - Cells stand in VDDL columns, placed FIRM with their pins on one Metal2
       track, and one pdngen stripe over that track joins them to a Metal3 and
       Metal4 ring. The VDDL pin stops 0.30 um short of the top and bottom
       cell edges.
     - Not covered yet. The routed check on the test block in block/ will
       cover it.
   * - 4
     - The detailed placer mirrors double-height cells with symmetry X onto
       flipped lower rows, where their VSS rails land on VDD rails, and the
       placement check accepts it.
     - medium
     - The LEF states no symmetry, and the block flow checks after placement
       that every double-height cell is R0 on an unflipped lower row.
     - Not covered yet. The block flow's post-placement check, with a case
       placed on a flipped row that must fail, will cover it.
   * - 5
     - The conventional shifter cannot convert 0.36 V applied at the slow
       corner without pull-downs of about 140 um. A schematic sized as one
       wide finger would convert, but would not carry the layout's current,
       and LVS merges fingers so it would not notice.
     - high
     - daxlate_lshc_1 is specified at a nominal VDDL of 0.60 V (corner
       parameter vddl_ref), and its sweep still runs to its failure point.
       Every schematic states the drawn finger count, with each finger within
       its band.
     - The specification row lshc_1_vddl_min at 0.60 V nominal, the sizing
       note beside the schematic of daxlate_lshc_1, and the engine's
       finger-width check with its unit test at and one grid step past the
       limit. The sweep itself is not covered yet and comes with the bench
       sweep_lshc_1.
   * - 6
     - The held node of daxlate_lsh_1 settles at DC where two off-currents
       balance, well short of the rail at the slow corner, and the output
       inverter then draws static current. No bench at 1 MHz sees the slow
       drift.
     - medium
     - A keeper sized at the slow corner, static benches at DC in every
       stable state and with RESET_B low against each D, and flip-flop master
       generators gated by RESET_B.
     - The sizing runs of daxlate_lsh_1 at DC in both input states, which hold
       Q1 and Q2 within 3.2% of VDD at ss with no keeper, and within 3.4% on
       the extracted netlist. The mirror ratio, five-finger generator devices
       and a small output NMOS set that level, since the thin oxide's gate
       current loads the held node at 0 C (*daxlate_lsh_1 sizing*). The static
       benches static_lsh_1 and static_lshc_1 hold both shifters to it on
       their extracted netlists (*Shifter benches*). The flip-flop's states
       and RESET_B come with the flip-flop.
   * - 7
     - Critical charge has no single meaning. Judged at one node the shifter
       upsets at a fraction of a femtocoulomb, judged at the output nothing
       upsets, and the VDDL-side input node alone sets a margin that no
       keeper can move.
     - medium
     - An upset is a struck node crossing VDD/2 and staying across 5 ns
       later. The margin covers storage nodes only, over both stored states,
       both start conditions and both clock levels. A node with no upset up to
       its ceiling never sets the least, and other nodes are printed apart.
     - Not covered yet. The Qcrit benches and a unit case with a node that
       never upsets will cover it.
   * - 8
     - The Qcrit runs alone overrun CI. A plain bisection over every node at
       two corners is hours of CPU, and ngspice starts extra threads unless
       told not to.
     - high
     - The charge is bracketed from the extracted capacitance and bisected to
       3%, the same node of every slice is struck in one run, the reference is
       computed once per corner, every ngspice run has one thread and every
       bench states its minutes.
     - Not covered yet. CI prints the time of each stage now. The measured
       stage-time table comes with the Qcrit benches.
   * - 9
     - The flip-flop sweep never toggles Q. With D and CLK at the same
       frequency every rising edge samples the same level, so every
       flip-flop row fails at its first step.
     - low
     - D is a 1 MHz square wave and CLK a 2 MHz clock whose rising edges come
       250 ns after each D edge.
     - Not covered yet. The flip-flop sweep bench, run on sg13g2_dfrbp_1 as a
       second simulation that must toggle, will cover it.
   * - 10
     - A sweep with no working step has no result, and a failed measure that
       other lines use voids the run. The planted mirror-gate fault would
       then read as a crash, which is no catch.
     - medium
     - Per-step measures are listed in may_fail. With no working step the
       bench prints vddl_min one step above the start and no_conversion = 1.
     - The shifter bench is a command that decides each step itself, so no
       measure voids its run. Its unit cases with no working step and with a
       failing step above working ones (tests/benches), and the fault entry
       mirror_gate_sweep, whose faulted extraction the sweep reads by X alone.
   * - 11
     - signoff drives inputs from VDD unless told otherwise, so A would swing
       to 1.2 V in its re-simulation and the arcs would miss by far.
     - low
     - The configuration sets bias = {VDDL = "vddl"} and levels [0, "vddl"]
       on every VDDL-side input, with vddl_ref for daxlate_lshc_1.
     - The bias and levels keys in signoff/daxlate.toml, which signoff's logic
       check reads for daxlate_lshc_1. The arcs check is not covered yet and
       comes with the Liberty files.

Left open by the review
-----------------------

The review did not cover the power-up order of VDD and VDDL, whether the
dropped-spacing fault could come out DRC-clean, the reset of the
level-converting master, the characterisation and block stage times, or the
track capacity of each channel.

The dropped-spacing fault could come out clean while the dropped constraint
only allowed a freedom that the solver might leave unused. Finding 18 of the
second round settles it, and the planted fault now narrows the cell at every
seed.

The track capacity is answered in part by the proof study. Three tracks route
both shifters and the kit's latch sg13g2_dlhq_1. With Metal2 stubs, four
tracks route the kit's flip-flop sg13g2_dfrbp_1 at 22 sites, while three
cannot hold its channels at any width up to 25 sites, by the relaxation's
density lemma. The other three points are not covered yet.

Second round
------------

The second round of the review measured the first daxlate_lshc_1 and the
engine behind it. Rows 12 to 16 come from those measurements and rows 17 to
20 from a reviewer who read the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 12
     - The encoding missed same-net poly spacing. daxlate_lshc_1 solved at
       seeds 2, 42 and 1234 had Gat.b errors at (1.01, 1.785), where the
       jogged gate pad of XMNI ended 40 nm from the poly bar of XMN1, both on
       net A and on one track.
     - high
     - Every spacing rule between shapes that the engine draws is encoded
       whatever their nets. A jogged pad beside the next device's gate needs
       that device's poly to stop two tracks short, or its own pad on the same
       column. The model check draws every shape of the cell and checks
       width, space, notch, area, shorts, Gat_d and Cnt_e before a placement
       is written. CI builds each central cell at the seeds 2, 7, 42 and 1234
       and runs signoff's drc on each layout.
     - The engine test jog_same_net, which pins the seed-2 placement on two
       devices and sees the encoder refuse it and the model check report
       Gat_b at the same x of 0.99 to 1.03 um. The engine test shape_rules,
       at and past each limit. The seed stage of CI.
   * - 13
     - daxlate_lshc_1 was 59 sites, 214 um2, 4.1 times sg13g2_dfrbp_1,
       because every gate was 0.13 um long and weak pull-ups needed
       48-finger pull-downs.
     - high
     - Gate lengths on the column grid, L = 0.13 + 0.51 k um, with any other
       length refused by device and line. daxlate_lshc_1 re-sized with
       L = 1.66 um pull-ups.
     - The engine tests long_mixed (a long device sharing a diffusion with a
       short one, sat at the hand-worked 5 sites and unsat at 4), long_end
       (a device of L = 4.21 um ending on the last usable column) and the
       failure cases off_grid (0.65 um) and off_grid_wide (1.0 um beside a
       healthy device). The engine report of daxlate_lshc_1, sat at 20 sites
       and unsat at 19.
   * - 14
     - A four-device series stack took 11 sites against a bound of 6,
       because every inner node got a stub and a track.
     - medium
     - A stack net, whose only terminals are two facing diffusion ends in
       one band, shares its column and gets no stub and no track.
     - The engine test stack_width (sat at the bound of 6 sites, unsat at 5)
       and the test of the same stack through build_cell.py, whose GDS has
       contacts on the two outer columns only.
   * - 15
     - The kit's sg13g2_dfrbp_1 transistor list is unsat at every width in
       the channel model, and the proof did not scale past about 24 devices.
     - high
     - The flip-flop engine with Metal2 stubs and Metal1 doglegs, measured on
       chains, the kit's list and the lsdfrbp_1 schematic.
     - Routing is covered and the proof is not. The engine tests
       three_net_cycle, metal2_stub_keepouts and dogleg_stub hold Metal2
       stubs and doglegs. In the proof study the kit's list routes at 22
       sites in a study frame of four tracks and passes signoff's drc and
       lvs, while in three tracks the relaxation refutes every width up to
       25 sites. The full problem below 22 sites stays unknown within 2,000
       million rlimit, and the pending row plan:engine:flip_flop_proof holds
       that. daxlate_lsdfrbp_1 is not drawn yet.
   * - 16
     - Some sizings of the contention-free shifter fail at a higher VDDL and
       still work at the target, so a sweep that starts near the target
       misses the failure.
     - medium
     - Every VDDL sweep starts at VDD, and vddl_min is the bottom of the range
       in which every step converts.
     - The sizing runner that both shifters share, which sweeps from VDD and
       counts the working steps below the first failure (none for either
       shifter). Its sweep also fails a step whose X crosses VDD/2 more than
       once an edge, as the first sizing of daxlate_lsh_1 did at its nominal
       VDDL. On the extracted netlists of some layouts of two earlier sizings
       of daxlate_lsh_1 the runner found this failure at 1.32 V at ss, and
       that chose the committed sizing. The sweep benches sweep_lshc_1 and
       sweep_lsh_1 do the same on the extracted netlists.
   * - 17
     - A stack node without a stub keeps only the PCell's Metal1 strip,
       160 nm by W, which breaks M1.d for fingers under 560 nm.
     - high
     - The placement lists each stack column, and build_cell.py removes the
       PCells' contacts and Metal1 there. Area rules are checked on every
       drawn Metal1 polygon by the model check.
     - The stack test through build_cell.py and the model check's area rule
       in shape_rules. daxlate_lsh_1 has no stack column: its generators and
       mirrors have more than one finger, so their internal nodes take Metal2
       straps, and signoff's drc passes it at the five fixed seeds.
   * - 18
     - The planted spacing fault was caught only where the seed used the
       dropped freedom, and an own DRC run of other seeds would stand in for
       what signoff checks.
     - high
     - The planted fault leaves NW.b1 out of the gap between the VDDL island
       and the first VDD PMOS column. That gap sets the width of every
       central cell, so the faulted engine proves a narrower cell whose PMOS
       devices stand in the VDD NWell's edge at every seed. The seeds go
       through signoff itself.
     - The fault entry drop_spacing at seed 1 and its four entries at the
       seeds 2, 7, 42 and 1234, each of which signoff's drc must fail.
   * - 19
     - A Metal2 stub ending just beside a pin's track leaves no legal Via1
       pad at either landing spot, and the block's detailed routing fails.
     - high
     - Every landing spot of a pin keeps the router's Via1 pad, Mn_b and half
       a column from the VDDL pin and from the Metal2 of every crossing that
       comes within reach of the pin's track. The model check looks for two
       open spots on each pin.
     - The engine tests crossing_pin and metal2_stub_keepouts, whose blocked
       crossings and stubs the encoder and the model check both refuse. The
       model check's search for open spots sees every Metal2 shape of the
       cell, straps and stubs too. The solver lowers the number of 0.48 um
       router tracks that stubs block at the proven width until z3 proves the
       least. The routed block is not built yet.
   * - 20
     - Five seeds with an unsat proof each, and a proof of the least stub
       count, would overrun the solve stage on a flip-flop.
     - medium
     - Only seed 1 proves unsat at W - 1 and proves the least number of
       blocked router tracks. The other seeds solve at W only, held to that
       number.
     - The engine's --sites and --blocked-tracks options and the Makefile's
       seed rule, which reads both from seed 1's report. The flip-flop's
       stage budget waits for daxlate_lsdfrbp_1, since the kit's list is a
       study outside CI (*Proof study on a flip-flop's transistor list*).

The second round left open how Metal1 doglegs change the proof's cost. In the
proof study a flip-flop's full problem with doglegs gave no answer within 200
million rlimit where a band order without them routed in 66 million, so the
search tries orders without doglegs before the full problem, and the proof
below the width is where the cost lies.

Third round
-----------

The third round re-ran every figure of both shifters with decks written apart
from the project's, on their extracted netlists and on layouts of the other
fixed seeds. Rows 21 to 23 come from those measurements and rows 24 to 28 from
a reviewer who read the changed plan. This table holds the rows that the sweep
bench in two regimes, CI on two cores and the flip-flop engine cover. Row 25
belongs to the flip-flop's sweep and stays with that part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 21
     - The sweep judged two periods straight from the DC point with A low. At
       ss the falling delay of daxlate_lsh_1 grew for about eight periods on
       one layout, and at tt the first rise from DC failed on two layouts
       whose steady state converted lower down.
     - high
     - A step converts only when the first edge of each sense after a DC
       point converts, from A low and from A high, and a run of 14 periods
       converts every edge with its delay settled at the end. The first edges
       are judged at every 20 mV step, the steady state near the bottom of
       the range (*Shifter benches*).
     - tests/sizing/test_edges.py and test_sweep.py, on waveforms written by
       hand: a first edge from DC that fails while the steady state converts
       and the reverse, a delay that grows past the half period, a range
       whose long run fails at the first-edge bottom and converts one step
       up, a delay still growing at the end. test_second_bench.py runs long
       runs of its own from both DC points at the runner's ss bottom and one
       step below. With the new bench daxlate_lsh_1 failed 0.40 V at ss on
       every seed, on its first falling edge after A had been high at DC,
       which no periodic run shows (row 22).
   * - 22
     - daxlate_lsh_1 had 0 to 6 mV to spare at ss across seeds once judged in
       steady state, so any layout change could fail the row.
     - high
     - Each shifter converts at its specified VDDL with at least 10 mV to
       spare on the layouts of all five fixed seeds, measured with the new
       bench while working.
     - The five-seed tables in both sizing notes, from signoff's spec runs
       on each seed's layout. daxlate_lshc_1 keeps 22 to 26 mV at ss.
       daxlate_lsh_1 is not covered. Re-sized within its 25 sites, it
       converts at ss only down to 0.404 to 0.406 V, which misses 0.40 V
       itself, and the rows daxlate:spec:lsh_1_vddl_min_ss and
       plan:figure:lsh_1_seed_margin_ss hold the miss. A stack order with
       idle leakers reached 0.382 V on the schematic, but the engine does
       not draw its gates on VSS.
   * - 23
     - CI took 36.4 minutes on 2 cores with two cells, 15.5 of them in the
       eight planted faults, each of which compiled the engine again in its
       copy.
     - medium
     - CI must end within 60 minutes on 2 cores, with a budget for each
       stage, measured again by every issue that adds a stage. .ci/run prints
       each stage's wall time and CPU time.
     - The README's CI table, from clean clones with an empty HOME on all
       cores and under taskset -c 0,1, named by commit. The tests in
       tests/ci/ compare the CPU time that .ci/timed records with the child's
       own count, and refuse garbled output of bash's times.
   * - 24
     - The 2-core budget could not hold the planned library. The run used 64
       of the 120 core-minutes that an hour gives, and the measured run plus
       the unbuilt stages at budget came to about 78 minutes.
     - high
     - The budget is kept in core-minutes, with every planned stage entered
       before it is built. A stage over its share is made cheaper or split,
       never skipped. Each planted fault rebuilds and checks only its own
       cell.
     - The README's CI table, with the plan's budget beside the measured
       minutes and core-minutes of each stage, and the unbuilt stages at their
       budget. Every [[fault]] entry makes one cell's GDS and names that cell
       in its check (tests/faults/README.md). The later reviews' bars on CI
       time are not covered here.
   * - 26
     - ccache as planned served no fault copy. signoff builds each fault in a
       temporary folder and CMake passes absolute paths, and with an empty
       HOME the cache would land inside build/. Even with hits every engine
       fault re-solved both cells with their W - 1 proofs.
     - medium
     - The Makefile exports an absolute CCACHE_DIR outside build/ and
       CCACHE_BASEDIR=/, so make alone and CI both use them. Two more causes
       of misses showed up in CI. The relative paths of system headers differ
       between folders of different depth, so system headers stay out of
       ccache's list of included files, and ccache hashes the locale, which
       differs in signoff's fault copies, so the engine compiles under a
       fixed locale. Each fault remakes and checks one cell.
     - The hit counts that each fault copy's build log prints, 6 or 7 of 7
       compiles in every copy of the two-core run of the README's CI table,
       and the faults' time in that table.
   * - 27
     - A relaxation that is unsound only where tracks are scarce would pass
       a comparison on small cells with spare tracks. A density lemma that
       pads each segment by the end gap on both sides counts two legal
       neighbours on one track twice.
     - high
     - The relaxation's density lemma counts the nets that meet a window of
       segment_gap columns, not one more. Each lemma group has a case where a
       legal model meets it exactly and one just past it. The engine
       evaluates every lemma on every model that it writes, at every seed,
       and stops on a violation, and the full problem holds no lemma. The
       report names the groups in each unsat core with the rlimit and seed.
     - The engine tests density_lemma (two nets exactly segment_gap apart
       on one track and two more across the gap, sat in the full problem and
       in the relaxation with the same placement; four nets in one window
       unsat with density:0 in the core and sat without the group) and
       strip_lemma_bound (four shared pairs of a band that needs three strips
       sat, five unsat with strips:n0 in the core), and the lemma_check line
       of every placement report.
   * - 28
     - A refinement of short runs passes on the first-period delay up to
       18 mV below the steady-state limit.
     - medium
     - Every 2 mV refinement point gets both regimes. A long run whose delay
       still grows over its last two periods fails. The bench prints each
       step whose steady state it judged.
     - The cases of row 21, the refinement case in test_sweep.py whose fine
       step fails alone, and the steady_N lines of the bench's output.

Fourth round
------------

The fourth round measured both shifters on layouts of solver seeds that the
project never runs, with decks written apart from the project's, and with
their VDDL island switched off, and ran a mutation draw on the engine. This
table holds the rows that the re-sizing of daxlate_lsh_1, the engine's tied
gates, the island_off bench and the static bench by transient cover. Rows 32
to 35 and 37 to 40 belong to the block, the engine's SAT path and the
flip-flop benches, and stay with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 29
     - daxlate_lsh_1 missed 0.40 V at ss on all eight layouts measured, at
       0.404 to 0.406 V. The first falling edge after a long hold with A high
       took 499.5 ns at 0.404 V on the seed-1 layout and moved about 12.6 ns
       per mV.
     - high
     - The engine draws a gate tied to its band's supply. daxlate_lsh_1 is
       changed within the reference's circuit. The Q1 generator is reordered
       with XMN3 at the bottom of its stack and gated by X, each mirror gate
       has an idle leaker to VSS with its gate on VSS, the Q2 generator keeps
       the reference's order with a one-finger XMN4, and the input
       inverter, pull-downs and Q1 mirror are larger. The cell grows from 25
       to 28 sites (*daxlate_lsh_1 sizing*).
     - The five-seed table of *daxlate_lsh_1 sizing*, from signoff's
       extraction and the sizing runner on the layouts of commit 05311fd,
       0.384 to 0.386 V at ss and 0.238 to 0.242 V at tt, so 14 to 16 mV to
       spare at ss. The row lsh_1_vddl_min_ss of signoff's spec run on the
       seed-1 layout in CI. The engine tests tie_bands, tie_stub_gap and
       tie_contact_column, and signoff's drc of the cell's layouts at all
       five seeds and its lvs at seed 1 in CI.
   * - 30
     - With the VDDL island ramped off while A followed it down,
       daxlate_lsh_1 left X at 0.671 V with 3.85 uA drawn from VDD at tt,
       and settled at 234.5 nA at ss. The island_off bench found
       daxlate_lshc_1 drawing 1223 nA at ss in the same case.
     - high
     - The island_off bench and its locked rows for every VDDL-input cell.
       In daxlate_lsh_1 a two-device keeper joins Q1 to AN while X is high,
       so Q1 follows AN to 0 V once the island is off at tt. At ss on the
       seed-1 layout, with A following VDDL down, Q1 creeps past the output
       inverter's threshold and X falls to VSS some milliseconds after the
       ramp. In daxlate_lshc_1 one NMOS gated by Q2 joins Q1 to AN, which is
       low exactly when Q1 should be low.
     - The island_off rows of both shifters in signoff's spec run on the
       seed-1 layouts in CI, and the five-seed table of each sizing note.
       daxlate_lshc_1 meets both rows on all five layouts of commit cb56b36.
       daxlate_lsh_1 meets them on the layouts of seeds 1, 2, 42 and 1234 of
       commit 05311fd. On the seed-7 layout its run at ss stops on a time
       step too small, and copies of the deck with the trapezoidal rule show
       X falling about 2.2 ms after the ramp with 1.03 uA drawn, a miss that
       stands on signoff/pending (plan:figure:lsh_1_island_off_seeds). The
       bench's cases are those of row 41, and a held-low case whose X passes
       VDD/2 must fail.
   * - 31
     - The static bench's figure with VDDL at 0 V depended on where the DC
       solver landed, 234.7 nA on the layouts of seeds 1 and 77 and
       0.005 nA on seeds 5 and 4096, from one circuit with two DC
       solutions there.
     - medium
     - Every static state is reached by a transient. The static bench
       starts from the DC point with A low, raises A and lowers it again,
       and judges each state once it has settled by the rule of row 41.
       The DC points with one supply at 0 V are gone, and the island_off
       bench ramps VDDL off by a transient in their place.
     - tests/sizing/test_settling.py, on runs written by hand: the worse
       state in both orders, each held node, X a hair either side of its
       threshold once settled, a node still moving at 1 s, and missing,
       garbled or short wrdata, each of which must fail. The static rows of
       both shifters in signoff's spec runs.
   * - 36
     - A mutation draw on the engine killed 14 of 16 mutants. A two-byte
       UTF-8 name read backwards and an off-by-one in the message of an
       unknown blocked-track bound survived, and a mutant of the '$' comment
       reader made glued_dollar loop forever, which would hang CI.
     - medium
     - A case whose port name holds a two-byte UTF-8 character, a case that
       runs out of rlimit while it minimises the blocked router tracks, and
       a timeout of 120 s on every CTest entry.
     - The engine tests name_utf8 (the placement file compared byte for
       byte), blocked_unknown (the ring of three inverters at seed 1 and
       15 million rlimit, whose message must name the bound 2 and say that
       3 is not proven least) and the TIMEOUT property that engine/tests/
       CMakeLists.txt sets on all its tests. With the '$' mutant put back,
       glued_dollar ended as a timeout after 120 s.
   * - 41
     - Judging island_off at 1 ms missed the slow corner's drift, since a
       starved 2 fF node at 0 C drifts about 0.07 V a millisecond and
       crosses 10% at about 2 ms. The static bench's settling had the same
       gap.
     - medium
     - Both benches judge 1 ms after their origin and again once settled,
       when X, Q1 and Q2 each move less than 0.5% of VDD over the last
       doubling of the time, 10 ms at least, and a node still moving over the
       doubling to 1.024 s fails the run. The move over a doubling is the
       range of every written point in it, so a node that leaves and comes
       back still moves.
     - tests/sizing/test_settling.py: a move a hair inside and past 0.5%
       for each node, a rest before 10 ms that does not count, a bump inside
       a doubling, a node still moving at 1 s and one just inside the limit
       in the last doubling. On the seed-1 layout of commit ff9ff71,
       daxlate_lsh_1 at ss drew 4.16 nA 1 ms after the ramp and 234.5 nA
       once settled at 64 ms, so the settled state set the figure.

Cases from the second review
----------------------------

A second reading of the plan raised four cases. Each concerns a part that is
not built yet, so none could be simulated on our cells. Each holds for the
plan as written, and the rule below is what that part will follow. All four
stand on the pending list until their part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - #
     - Case
     - Rule for the part
     - Status
   * - 1
     - The static bench takes one DC point for each input state, but with
       CLK high, D low and RESET_B high a flip-flop holds either value of Q.
       A generator that conducts while D disagrees with the stored node runs
       until CLK falls, and a DC point that lands on the other state shows no
       current. The sweep's 50% clock never lowers D while CLK is high.
     - The static bench of a flip-flop reaches every combination of stored
       value, CLK, D and RESET_B by a clocked sequence, lets it settle and
       then measures held_worst and supply_na. Generators in the master are
       off while the master is closed, as well as while RESET_B is low.
     - not built yet (plan:case:static_clocked_states)
   * - 2
     - The Qcrit bracket ends at 4 times the node's own capacitance times
       VDD, which nothing ties to the reference. A small node whose true
       Qcrit lies above its bracket but below the reference prints "no upset"
       and drops out, and the margin passes when it should fail.
     - The top of every bracket is at least 1.5 times the reference Qcrit of
       sg13g2_dfrbp_1, so a node with no upset there is known to pass the
       limit. A node that does not upset below the reference can no longer
       drop out.
     - not built yet (plan:case:qcrit_bracket_reference)
   * - 3
     - An upset counts only when the struck node itself stays across VDD/2
       for 5 ns. In a sense-amplifier master a strike on a precharged output
       flips the slave and the node recovers, so Q stays wrong while the bench
       records no upset.
     - For flip-flops, a strike also counts as an upset when any stored value
       or Q differs from its unstruck value 5 ns after the strike. The
       reference sg13g2_dfrbp_1 is measured the same way.
     - not built yet (plan:case:qcrit_output_upset)
   * - 4
     - The normal flow buffers input ports, and its only buffers are kit
       cells on the 1.2 V supply. A 0.40 V port then drives a 1.2 V buffer
       that reads every bit as 0 and draws static current, while DRC and LVS
       of the routed block still pass.
     - The block flow turns input buffering off for the VDDL ports, marks
       their nets dont_touch and fails when a VDDL net connects anything but
       its port and VDDL-side pins of daxlate cells.
     - not built yet (plan:case:block_vddl_buffers)
