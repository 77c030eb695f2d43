# Layout model

This page fixes the geometry that the engine (engine/) places and routes and that klayout/build_cell.py draws. All numbers are in nm. Rule values are named as in the kit's deck file (rule_decks/sg13g2_tech_default.json), and PCell dimensions come from the footprint file that klayout/footprints.py measures. The library's own choices, such as the rail width and the VDDL pin track, are in klayout/frame.json. The numbers in the tables below are what the engine derives from those three files today.

## Columns

Every device sits on one column grid. Column c has its centre at x(c) = X0 + c H. The SG13_dev PCells put a finger's contact columns L + 2e apart, where e = 190 runs from a contact column's centre to the gate edge, so the least gate length Gat_a sets the half pitch H = Gat_a/2 + e = 255. Diffusion columns are even. X0 is the smallest value at least Act_b/2 plus half the PCell's diffusion column (150 nm) that puts an even column under the centre of the VDDL pin. That gives X0 = 330 and the pin over column 10.

A gate length L = Gat_a + 2 H k = 0.13 + 0.51 k um keeps every contact column of a device on the grid, with k + 1 column pairs from one to the next. A device of ng fingers starting at column s then has diffusion columns s, s + 2(k+1), ..., s + 2(k+1) ng, and each finger's gate covers every column between its two diffusion columns, from 65 nm before the first to 65 nm past the last. For L = 0.13 um that is the one odd column between. The engine refuses any other length, naming the device, its line and its L.

Two neighbouring devices of a band either share a diffusion column (the next starts where the last ends) or are broken by one empty column (the next starts two columns later or more, which keeps Act_b). Sharing needs the facing terminals on one net and equal finger widths, whatever the two lengths. With unequal widths the narrower device's poly end would run 40 nm beside the wider device's diffusion, which breaks Gat_d, and the PCells' contacts would overlap. The engine refuses a size whose PCell leaves this grid, such as a finger under 300 nm, which the PCell draws at another gate pitch.

A cell of n sites is W = 480 n wide. The engine holds frame.json's site_width to the kit's CoreSite width of 480 and its cell_height to two CoreSite rows, 7560, and refuses any frame length that is not a whole number of nm. Column c is usable when x(c) + 150 + Act_b/2 <= W.

## Bands and channels

Each band's rail-side Activ edge keeps M1_b from the rail, and its gates keep pSD_i inside the device pSD (PMOS) or pSD_j away from the tie pSD (NMOS). The pSD edges are the kit's, so pSD sets these edges.

| band | device kind | Activ edge on the rail side | finger width limit |
|---|---|---|---|
| n0 | NMOS of row 0 | bottom at tie pSD top + pSD_j = 480 | Wn = 630 |
| p0 | PMOS of row 0 | top at device pSD top - pSD_i = 3300 | Wp = 840 |
| p1 | PMOS of row 1 | bottom at device pSD bottom + pSD_i = 4260 | Wp |
| n1 | NMOS of row 1 | top at tie pSD bottom - pSD_j = 7080 | Wn |
| vddl | VDDL PMOS in the island | as p0 | Wp |

Wp is frame.json's pmos_finger_max. Each channel holds T tracks (frame.json, 3) at a pitch P = V1_a + 2 V1_c + M1_b = 390, which leaves room for a Via1 pad on any track. The first track centre is M1_b + (V1_a + 2 V1_c)/2 = 285 past the n band's limit, and the last is 285 short of the p band's limit. That fixes Wn = 2820 - Wp - 570 - P (T - 1). The engine refuses a finger wider than its band's limit.

Channel 0 lies between n0 and p0 (track centres 1395, 1785, 2175) and channel 1 between p1 and n1 (5385, 5775, 6165). Tracks are numbered from the lower band of each channel.

## Connections

| terminal | drawn as |
|---|---|
| VSS diffusion column in n0 or n1 | Metal1, 160 wide, from the Activ edge to the rail centre |
| VDD diffusion column in p0 or p1 | the same, to the VDD rail |
| signal diffusion column | Metal1 stub, 160 wide, from the Activ edge to its net's track, or a Metal2 stub (below) |
| gate | GatPoly (L wide) from each finger to the track, a 300 high GatPoly bar over all fingers, and one contact (Cont 160, Metal1 260 x 160, GatPoly pad 300 x 300) on any column of the device, on one of its end diffusion columns with a poly jog |
| stack column | no wire, since the diffusion joins the two devices, and the PCells' contacts and Metal1 there are removed |
| net on a track | Metal1 segment, 160 high, from x(l) - 80 to x(r) + 80, or two such segments joined by a dogleg (below) |
| net in both channels | Metal2 column, 200 wide, with a Via1 (190) on a Metal1 pad of 290 x 210 on the net's track in each channel, Metal2 ending 50 past each Via1 |
| VDDL diffusion column in the island | Metal1 pad 210 x 440 at the top of the column, Via1 up to the VDDL pin |
| gate on its band's supply | the gate's poly and contact as above, with the contact on a supply column of the device itself and a Metal1 stub, 160 wide, from the Activ edge to the contact (below) |

The jogged contact is what lets an inverter route in one channel. Its drain stubs come from both bands next to the gate, so a contact on the gate itself would always sit beside a stub that passes its track. The kit's sg13g2_inv_1 places its gate contact beside the gate in the same way.

One net takes one track in each channel that it touches, or two tracks joined by a dogleg, and its wire spans all its contacts there. A net whose only terminals are the facing diffusion ends of two devices in one band, with equal finger widths, is a stack net, such as the node inside a series stack. The engine puts the two devices on one shared column for it and gives it no stub and no track. Without the PCell's contacts and Metal1 such a column needs no M1_d, which the PCell's strip of 160 by W alone would miss for fingers under 560 nm.

A net with no gate and no port whose diffusion terminals all lie in one band, and that is not a stack net, is a strap net. An example is the node between a two-finger mirror and the pull-up it feeds. Each of its columns takes a Metal1 pad of 210 by 440 at the rail-side end of the Activ, the pad that the VDDL terminal uses, with a Via1 at its centre. A Metal2 strap as wide as the via and its Mn_c enclosure joins the vias over the band, reaching V1_c1 past the end vias. The net takes no stub and no track. Strap ends in one band keep `strap_gap` columns apart (Mn_b between the two Metal2 ends), every strap keeps `strap_keepout` columns from the VDDL pin column, and a Metal2 crossing keeps `strap_crossing` columns from the end of any strap in a PMOS band or on the island, since crossings pass through both PMOS bands and no NMOS band. With this kit these are two, one and two columns.

The engine works out each least distance below in columns or tracks from the rule values, so that it types no spacing itself. With this kit every one comes out as two columns, or two tracks for poly and one for stubs.

- Two nets on one track keep `segment_gap` columns between segment ends, M1_b plus the widest Metal1 pad on each side (the via pad, 145 past its column).
- A diffusion stub at column c that ends on track t forbids, on every track that it passes, any other net's segment that comes within `stub_gap` columns of c.
- Two stubs of different nets at one column, one from each band, end `stub_tracks` tracks apart, with the lower one from the lower band.
- Two gate contacts of one net share a column or stand `contact_gap` columns apart (Cnt_b, and Gat_b between their poly pads).
- A Metal2 crossing keeps `metal2_gap` columns from every other crossing and Mn_b from the VDDL pin (columns 9 to 11 are closed), and never stands one column from a stub of its own net, where the via's Metal1 pad would leave a notch beside the stub.
- A segment with no diffusion stub in it spans at least the columns that meet M1_d.
- A signal pin's segment covers two Via1 landing spots on the Metal2 grid (x = 480 k, 95 each side), and the landing spots of a pin that the floorplan puts on the left come before those of a pin it puts on the right.

Poly is encoded by device. Seen from the channel, a device's poly is its span, from its first gate to its last, or to the end diffusion column where its contact jogs, with the bar at its net's track and the fingers running from the band to that track.

- Two devices in facing bands whose spans come within `poly_gap` columns of each other have gate tracks `poly_tracks` apart, with the lower band's track lower. If their gates are one net, on one track, their spans must overlap or keep `poly_gap`.
- A contact jogged onto the column where the next device of its band starts or ends stands 40 nm from that device's first gate. That device's poly must then stop `poly_tracks` short of the contact's track, whatever its net, unless it has its own contact on the same column, where the two pads merge. This is the case of the first daxlate_lshc_1 at seed 2, whose Gat_b errors were one net's pad and bar 40 nm apart.

VSS may only sit on n bands, VDD on p bands and VDDL on the island, every gate is on a signal net that some diffusion or port drives or on its band's supply (below), and every device has L on the grid. The engine stops with an error otherwise.

The deck file has no Metal2 endcap value for Via1 (M2.c1 is only in the maximal deck), so the Metal2 ends take V1_c1, which has the same value of 50 nm in the kit's rule table.

### Tied gates

A device whose gate is on the supply of its band, such as an idle leaker, has that gate tied inside the device. The supply is VSS in n0 and n1, VDD in p0 and p1 and VDDL on the island. The gate's contact sits on one of the device's own diffusion columns on the supply, the end column with the poly jog or a column inside the device, and a Metal1 stub as wide as a signal stub runs from that column's Activ edge to the contact's pad on its track. The column's PCell strip already joins its wire to the rail, or its pad and strap on the island, so the tie needs no other wire. A leaker of five 630 nm fingers with its source and gate on VSS, for example, takes its contact on either end VSS column or on one of the two inside.

The engine routes the tie as a net of its own, named `tie DEVICE`, whose wire is the contact's column on one track. Every rule of stubs, segments and poly then binds it as it binds a signal net's stub and contact, in the same z3 problem. Other nets' pieces keep `segment_gap` from it on its track and `stub_gap` from its stub on every track that the stub passes, a stub from the facing band on the same column keeps `stub_tracks` from it, and its poly keeps `poly_gap` or `poly_tracks` from other spans. The contact's column is a supply column of the device under every slot and flip. The tie's shapes carry the supply's name, so that the model check takes them for the rail's net and reports a short to any other net. It also refuses a tied contact off the device's supply columns by name, before the shapes.

The engine refuses, naming the device and its line, a gate on a supply that its band does not reach (an NMOS gate on VDD or VDDL, a PMOS gate on VSS, a p0 or p1 gate on VDDL and an island gate on VDD), and a tied gate whose device has no diffusion on that supply, which would need a wire to another device's column.

The engine tests tie_bands, tie_stub_gap and tie_contact_column place a tie in every band and hold the tie's stub spacing and its contact's column at and just past their limits. An inverter with an NMOS leaker gated by VSS and a PMOS leaker gated by VDD on its output, in the lower row and in the upper row, and a VDDL inverter with an island leaker gated by VDDL (the engine cases tie_leakers and tie_vddl) were placed by the engine of commit 9d2c17b at the seeds 1, 2, 7, 42 and 1234, drawn by build_cell.py, and passed signoff's drc and lvs at every seed in a configuration written for that run. Some seeds put the NMOS leaker's contact on a VSS column inside the device and others on an end column.

## Metal2 stubs and doglegs

A channel of three tracks cannot hold a flip-flop while every stub blocks the tracks it passes. A flip-flop's nets are drains in one device and gates in the next, and they ask for a cycle of track orders (*Proof study on a flip-flop's transistor list*). Two means break such cycles.

A signal diffusion column may reach its track by a Metal2 stub instead of a Metal1 stub. The stub is a Metal1 pad of 320 by 290 at the channel end of the column with a Via1 at its centre, Metal2 200 wide up or down to the track, and a Via1 on a Metal1 pad of 290 by 210 on the track, as a crossing's. The pad at the column is wide enough for M1_d on its own, because the PCell's strip on a narrow finger adds too little. The Metal2 reaches V1_c1 past both vias and is lengthened into the band where it would fall under Mn_d. A Metal2 stub blocks no Metal1 track. In return it keeps these distances.

- Mn_b from the VDDL pin, so it stays off columns 9 to 11, and `strap_crossing` columns from the VDDL strap and from every strap in its own band.
- `metal2_gap` columns from another net's crossing whose Metal2 it meets. Crossings pass through both PMOS bands, so they meet every stub from a PMOS band, and they meet a stub from an NMOS band only when the two Metal2 ends come within `metal2_tracks` tracks (Mn_b plus two via ends over the track pitch, two tracks).
- `metal2_gap` columns from a Metal2 stub of another net from the facing band when their ends come within `metal2_tracks`. Stubs from one band stand two columns apart at the least, which keeps Mn_b. Two Metal2 stubs of one net from facing bands share a column or keep `metal2_gap`.
- No Metal1 stub of its own net one column away, where the track pad would leave a notch.
- Out of every signal pin's landing keep-out, as crossings do.

A net that is no port and has diffusion in the channel may dogleg. It runs on one track from its left end to the dogleg column and on another from there to its right end, and a Metal1 jog, 160 wide, joins the two on the dogleg column. No pin of the net stands on that column, and its diffusion pins and crossing keep `stub_gap` from it, since the jog would leave a notch beside them. Another net's piece on a track between the two keeps `stub_gap` from the jog. A Metal1 stub of another net that passes one of the dogleg's tracks near the jog is refused by the rule for stubs and segments, because both pieces reach the dogleg column.

Metal2 inside a cell costs the router the vertical tracks above it. A stub at x blocks the router's Metal2 track at 480 k when |x - 480 k| is under Mn_a plus Mn_b, 410 nm. At the proven width the search lowers the number of blocked tracks one at a time until z3 proves that no model has fewer, trying each bound first without doglegs. An unknown result there stops the build too.

## Search and proof

The width search runs in two steps (engine/src/search.cpp).

1. The relaxation keeps the placement (bands, slots, shared columns, stack and strap nets) and, for each channel, only the span of every net over its pins, its crossing column and the least lengths of the full problem. It adds the lemmas below, each group under one assumption literal. From one site below the lower bound it checks each width until one is sat, in one solver for all widths, each width under an assumption on the last column, so that what z3 learns at one width serves the next. Every unsat width below is proven unsat for the full problem too, since the full problem holds everything the relaxation holds. The report names the groups in each unsat core, or `none` where the placement alone refutes the width.
2. From that width, each width is tried in three tiers. The first leaves out Metal2 stubs and doglegs, in an encoder built without their variables. The second takes band orders from the relaxation's models, up to the cell's `GUIDED` count, and routes each with that order and flips held, with Metal2 stubs but no doglegs. An order that does not route is refused in the relaxation before the next. The third is the full problem. A model of a narrower tier is a model of the full problem, so the first sat result gives the width. Only the full tier refutes a width. Where it gives unknown, the search goes on upward, so that the report shows where a model lies, but the build then stops with proof_below unknown.

The width below the found one is then proven unsat either by the relaxation (when the width found is the first that the relaxation could not refute) or by the full tier. The report says which.

| lemma group | states | why it is sound |
|---|---|---|
| strips:BAND | the band's shared neighbours number at most its devices less the least strip count | the least strip count is an Euler-trail cover of the band's diffusion graph, held against brute force on small bands |
| density:CHANNEL | at most as many nets as the channel has tracks meet any window of `segment_gap` columns | two pieces on one track keep `segment_gap` between their ends, so two nets that both meet such a window cannot share a track there, while a net that meets the window has a piece on some track there |

The window is `segment_gap` columns and not one more. Two legal neighbours on one track, exactly `segment_gap` apart, both meet a window of `segment_gap` + 1 columns, and a lemma on that window would count them twice. The engine test density_lemma holds such a pair and stays sat.

After the model check the engine evaluates every lemma on the model that it is about to write (lemma_violations), at every seed, and stops on a violation. The full problem holds no lemma, so this is a real test of each lemma on legal models.

The other seeds solve at the width of seed 1 only, with the blocked tracks held to seed 1's least (--sites and --blocked-tracks).

## Model check

After solving, the engine checks the model it is about to write. Boost Graph checks that the Metal1 stubs' vertical constraints, over the pieces of each net, have no cycle and that every net is in one piece. No Metal1 stub or jog may cross another net's piece, and no pin may stand on its net's dogleg column. Then every shape of the cell is drawn in memory, the engine's wires together with the PCells' Activ, GatPoly, Cont and Metal1 (less the stack columns), the rails and the VDDL pin, and the engine checks width, space and notch (Euclidean, between outline edges that face each other), area, shorts between nets, Gat_d from engine poly to Activ and Cnt_e from gate contacts to Activ. Any fault stops the build with the first fault's layer, nets and place. This check does not stand in for the kit's DRC, which signoff runs, but it catches a gap that the encoding missed before a GDS is written.

## The VDDL column

The vddl band starts at the first even column whose Activ lies NW_b1 + NW_c past the neighbour's NWell reach (240), which is column 10, under the VDDL pin. One VDDL terminal of the island must sit on that column. A device with more fingers has further VDDL columns to the right, and a Metal2 strap at the height of the VDDL via runs from the pin to the last of them. Crossings keep `strap_crossing` columns past that strap. The island NWell encloses the vddl devices by NW_c and reaches up to an N+ tie just above the VDD rail under the pin. The tie's Activ is 350 square (Act_d) and its Metal1 pad 310 square (M1_d), with a contact and a Via1 up to the pin. The VDD NWell starts NW_b1 after the island ends, and p0 and p1 devices start NW_c inside it.

## Netlist file

The engine reads cells/NAME/NAME.spice as ngspice reads it. A `+` line continues the last line before it that is neither a comment nor blank, even when the `+` is indented, and spaces around `=` are dropped. An end-of-line comment starts at `;`, at `//` or at a `$` after a blank, and a `$` inside a word starts none, as in ngspice. A name holding a quote, a backslash, a control character or a byte that is not UTF-8 stops the engine, since the placement file writes names as they are. Any other UTF-8 name reaches the placement file unchanged, byte for byte, as the CTest name_utf8 holds for a port named X and e-acute. So does a byte order mark at the start, which ngspice reads as part of the first line, and a supply that a device uses but the .subckt line leaves out.

## Floorplan file

cells/NAME/NAME.floor has one line for each device, `device XMN1 n0`, naming its band (n0, p0, p1, n1 or vddl), and may give a signal pin's side, `pin A left` or `pin X right`. Lines after a `#` are comments. A device missing from the floorplan, one named twice, a device in a band of the other kind, an unknown band or side, or any other line stops the engine with the line's number. A side only puts the landing spots of the left pins before those of the right pins, so a floorplan that gives sides must put at least one pin on each side, and a pin given a side twice stops the engine with both lines.

## Placement file

build/place/NAME.json holds:

| key | content |
|---|---|
| cell, sites, width, height | name, width in sites and in nm, 7560 |
| vddl_pin | whether the cell has a VDDL port, and so a VDDL pin |
| columns | {"origin": X0, "pitch": H} |
| devices | name, pcell (nmos or pmos), model, w, l, ng (w per finger in nm), band, x and y of the lower left corner of the device's Activ box, mirror (the PCell mirrored left to right inside that box) |
| bare | boxes of the stack columns, inside which build_cell.py removes the PCells' contacts and Metal1 |
| shapes | layer (Activ, GatPoly, Cont, Metal1, Via1, Metal2), net, box [x1, y1, x2, y2] |
| pins | name, layer, box, one entry for each signal pin |
| regions | vddl_island_nwell and vddl_island_psd boxes (absent without a vddl band), vdd_nwell_x1 |

build_cell.py draws the frame around this: rails, substrate and NWell ties, the VDD NWell, pSD, the VDDL pin where the cell has a VDDL port, pin labels and prBoundary.

## Limits of the model

Metal1 routes along a channel and Metal2 only across it, in crossings and stubs. A net takes at most one dogleg in a channel. The proof study (*Proof study on a flip-flop's transistor list*) shows what the channel's three tracks cost on the transistor list of a flip-flop.

The width proof holds within this model. A layout that routes a stack net or a strap net on a track, that bridges two pieces of one net's poly with extra poly, or that ties a gate to a supply column of another device, is outside it.
