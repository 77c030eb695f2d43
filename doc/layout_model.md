# Layout model

This page fixes the geometry that the engine (engine/) places and routes and that klayout/build_cell.py draws. All numbers are in nm. Rule values are named as in the kit's deck file (rule_decks/sg13g2_tech_default.json), and PCell dimensions come from the footprint file that klayout/footprints.py measures. The library's own choices, such as the rail width and the VDDL pin track, are in klayout/frame.json. The numbers in the tables below are what the engine derives from those three files today.

## Columns

Every device sits on one column grid. Column c has its centre at x(c) = X0 + c H, where H is half the gate pitch of the SG13_dev PCells (255 nm for L = 0.13 um). Diffusion columns are even and gate columns odd. X0 is the smallest value at least Act_b/2 plus half the PCell's diffusion column (150 nm) that puts an even column under the centre of the VDDL pin. That gives X0 = 330 and the pin over column 10.

A device of ng fingers starting at column s has diffusion columns s, s+2, ..., s+2ng and gates on the odd columns between. Two neighbouring devices of a band either share a diffusion column (the next starts at s+2ng) or are broken by one empty gate column (the next starts at s+2ng+2 or later, which keeps Act_b). Sharing needs the facing terminals on one net and equal finger widths. With unequal widths the narrower device's poly end would run 40 nm beside the wider device's diffusion, which breaks Gat_d, and the PCells' contacts would overlap. The engine refuses a size whose PCell leaves this grid, such as a finger under 300 nm, which the PCell draws at another gate pitch.

A cell of n sites is W = 480 n wide. Column c is usable when x(c) + 150 + Act_b/2 <= W.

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
| signal diffusion column | Metal1 stub, 160 wide, from the Activ edge to its net's track |
| gate | GatPoly (L wide) from each finger to the track, a 300 high GatPoly bar over all fingers, and one contact (Cont 160, Metal1 260 x 160) on a gate column or on the diffusion column just outside the fingers, reached by a poly jog |
| net on a track | Metal1 segment, 160 high, from x(l) - 80 to x(r) + 80 |
| net in both channels | Metal2 column, 200 wide, with a Via1 (190) on a Metal1 pad of 290 x 210 on the net's track in each channel, Metal2 ending 50 past each Via1 |
| VDDL diffusion column in the island | Metal1 pad 210 x 440 at the top of the column, Via1 up to the VDDL pin |

The jogged contact is what lets an inverter route in one channel. Its drain stubs come from both bands next to the gate, so a contact on the gate itself would always sit beside a stub that passes its track. The kit's sg13g2_inv_1 places its gate contact beside the gate in the same way.

One net takes one track in each channel that it touches, and its segment spans all its contacts there. The rules that the engine encodes are these.

- Two nets on one track keep two columns between segment ends (M1_b).
- Two gate contacts of one net on one track share a column or stand two columns apart (Cnt_b).
- A diffusion stub at column c that ends on track t forbids, on every track that it passes, any other net's segment that reaches columns c - 1 to c + 1.
- A stub from the lower band and one from the upper band at the same column belong to one net, or the lower one ends on a lower track.
- Gates of different nets at one column, one from each band, end at least two tracks apart, so their pads keep Gat_b.
- A contact jogged outside its fingers keeps Gat_b from the next gate's poly on that side, which may not reach the contact's track.
- A segment with no diffusion stub in it spans at least two columns, which meets M1_d.
- Metal2 columns of different nets are at least two columns apart and keep Mn_b from the VDDL pin (columns 9 to 11 are closed).
- A signal pin's segment covers two Via1 landing spots on the Metal2 grid (x = 480 k, 95 each side).
- The landing spots of a pin that the floorplan puts on the left come before those of a pin it puts on the right.

VSS may only sit on n bands, VDD on p bands and VDDL on the island, every gate is on a signal net and every device has L equal to the PCell grid's L. The engine stops with an error otherwise.

The deck file has no Metal2 endcap value for Via1 (M2.c1 is only in the maximal deck), so the Metal2 ends take V1_c1, which has the same value of 50 nm in the kit's rule table.

## The VDDL column

The vddl band starts at the first even column whose Activ lies NW_b1 + NW_c past the neighbour's NWell reach (240), which is column 10, under the VDDL pin. The island's VDDL terminal must sit on that column. The island NWell encloses the vddl devices by NW_c and reaches up to an N+ tie just above the VDD rail under the pin. The tie's Activ is 350 square (Act_d) and its Metal1 pad 310 square (M1_d), with a contact and a Via1 up to the pin. The VDD NWell starts NW_b1 after the island ends, and p0 and p1 devices start NW_c inside it.

## Floorplan file

cells/NAME/NAME.floor has one line for each device, `device XMN1 n0`, naming its band (n0, p0, p1, n1 or vddl), and may give a signal pin's side, `pin A left` or `pin X right`. Lines after a `#` are comments. A device missing from the floorplan, one named twice, an unknown band or side, or any other line stops the engine with the line's number.

## Placement file

build/place/NAME.json holds:

| key | content |
|---|---|
| cell, sites, width, height | name, width in sites and in nm, 7560 |
| columns | {"origin": X0, "pitch": H} |
| devices | name, pcell (nmos or pmos), model, w, l, ng (w per finger in nm), band, x and y of the lower left corner of the device's Activ box, mirror (the PCell mirrored left to right inside that box) |
| shapes | layer (Activ, GatPoly, Cont, Metal1, Via1, Metal2), net, box [x1, y1, x2, y2] |
| pins | name, layer, box, one entry for each signal pin |
| regions | vddl_island_nwell and vddl_island_psd boxes (absent without a vddl band), vdd_nwell_x1 |

build_cell.py draws the frame around this: rails, substrate and NWell ties, the VDD NWell, pSD, the VDDL pin, pin labels and prBoundary.

## Limits of the model

Only Metal1 routes inside a channel, and a diffusion stub blocks every track that it passes. The proof study (doc/proof_study.md) shows what that costs on the transistor list of a flip-flop.
