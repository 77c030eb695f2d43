#include <algorithm>
#include <cmath>

#include "placer.h"

namespace daxlate {

namespace {

int centre(const std::pair<int, int>& p) { return (p.first + p.second) / 2; }

int ceil_div(int a, int b) { return (a + b - 1) / b; }

}  // namespace

bool is_power(const std::string& net) { return net == "VDD" || net == "VSS" || net == "VDDL"; }

const Footprint* Geometry::footprint(const Device& d) const {
  for (auto& f : footprints)
    if (f.pcell == (d.kind == 'n' ? "nmos" : "pmos") && f.total_width == d.total_width &&
        f.length == d.length && f.fingers == d.fingers)
      return &f;
  return nullptr;
}

int Geometry::steps(const Device& d) const {
  int over = d.length - gate_length;
  if (over < 0 || over % (2 * half_pitch)) return -1;
  return over / (2 * half_pitch);
}

int Geometry::last_column(int sites) const {
  int room = sites * site_width - edge_margin - diffusion_half - origin;
  return room < 0 ? -1 : room / half_pitch;
}

Geometry derive_geometry(const Rules& rules, const Frame& frame,
                         const std::vector<Footprint>& footprints) {
  Geometry g;
  g.footprints = footprints;
  g.site_width = frame.site_width;
  g.cell_height = frame.cell_height;
  g.tracks = frame.tracks_per_channel;

  // Column grid. A PCell finger has its contact columns L + 2 e apart, where
  // e runs from a column centre to the gate edge. The least L, Gat_a, sets
  // the half pitch, and a length L = Gat_a + 2 H k keeps every contact of a
  // finger on a column, k + 1 column pairs apart.
  if (footprints.empty()) throw InputError("footprints: none measured");
  const Footprint& first = footprints.front();
  int c0 = centre(first.diffusion_columns[0]);
  g.gate_edge = first.gates[0].first - c0;
  g.diffusion_half = c0 - first.activ[0];
  g.gate_length = rules.nm("Gat_a");
  if ((g.gate_length + 2 * g.gate_edge) % 2) throw InputError("footprints: no whole half pitch");
  g.half_pitch = (g.gate_length + 2 * g.gate_edge) / 2;
  if (g.half_pitch <= 0 || g.diffusion_half <= 0 || g.gate_edge <= 0)
    throw InputError("footprints: no usable column grid");
  for (auto& f : footprints) {
    int base = centre(f.diffusion_columns[0]);
    if (base - f.activ[0] != g.diffusion_half || f.gates[0].first - base != g.gate_edge)
      throw InputError("footprints: " + f.pcell + " w=" + std::to_string(f.total_width) + " l=" +
                       std::to_string(f.length) + " ng=" + std::to_string(f.fingers) +
                       " has another diffusion column or gate spacing than the first");
  }

  // Rule values. Enclosures may be zero, every other value must be above it.
  g.activ_space = rules.nm("Act_b");
  g.activ_min_area = rules.square_nm("Act_d");
  g.m1_width = rules.nm("M1_a");
  g.m1_space = rules.nm("M1_b");
  g.m1_min_area = rules.square_nm("M1_d");
  g.cont = rules.nm("Cnt_a");
  g.cont_space = rules.nm("Cnt_b");
  int cont_activ = rules.nm("Cnt_c", 0);
  g.cont_poly_enclosure = rules.nm("Cnt_d", 0);
  g.cont_poly_to_activ = rules.nm("Cnt_e");
  g.poly_width = g.gate_length;
  g.poly_space = rules.nm("Gat_b");
  g.poly_to_activ = rules.nm("Gat_d");
  g.cont_m1_endcap = rules.nm("M1_c1", 0);
  g.via = rules.nm("V1_a");
  g.via_space = rules.nm("V1_b");
  g.via_m1_enclosure = rules.nm("V1_c", 0);
  g.via_m1_endcap = rules.nm("V1_c1", 0);
  g.via_m2_enclosure = rules.nm("Mn_c", 0);
  // The deck file has no Metal2 endcap value (M2.c1 is only in the maximal
  // deck), so Metal2 ends take Metal1's V1_c1, equal to M2.c1 in the kit's table.
  g.via_m2_endcap = rules.nm("V1_c1", 0);
  g.m2_width = rules.nm("Mn_a");
  g.m2_space = rules.nm("Mn_b");
  g.m2_min_area = rules.square_nm("Mn_d");
  g.nwell_gap = rules.nm("NW_b1");
  g.nwell_enclose_p = rules.nm("NW_c", 0);
  g.nwell_enclose_tie = rules.nm("NW_e", 0);
  g.psd_enclose = rules.nm("pSD_c", 0);

  // Bands along the rails keep M1_b from the rail, and their gates keep
  // pSD_i inside the device pSD and pSD_j from the tie pSD.
  int psd_enclose_gate = rules.nm("pSD_i", 0);
  int psd_space_gate = rules.nm("pSD_j");
  int rail_half = frame.rail_width / 2;
  int vdd = frame.vdd_rail_y, top = frame.cell_height;
  int n0_edge = std::max(rail_half + g.m1_space, frame.psd_tie_y0[1] + psd_space_gate);
  int p0_edge = std::min(vdd - rail_half - g.m1_space, frame.psd_device_y0[1] - psd_enclose_gate);
  int p1_edge = std::max(vdd + rail_half + g.m1_space, frame.psd_device_y1[0] + psd_enclose_gate);
  int n1_edge = std::min(top - rail_half - g.m1_space, frame.psd_tie_y1[0] - psd_space_gate);

  // tracks leave room for a Via1 pad on any track
  int pad_height = g.via + 2 * g.via_m1_enclosure;
  g.track_pitch = pad_height + g.m1_space;
  g.track_margin = g.m1_space + pad_height / 2;
  g.pmos_finger_max = frame.pmos_finger_max;
  int channel = p0_edge - n0_edge;
  g.nmos_finger_max = channel - g.pmos_finger_max - 2 * g.track_margin - g.track_pitch * (g.tracks - 1);
  g.nmos_finger_max -= g.nmos_finger_max % 10;
  if (g.nmos_finger_max < 2 * g.diffusion_half)
    throw InputError("frame: " + std::to_string(g.tracks) + " tracks leave no room for NMOS");
  if (n1_edge - p1_edge != channel) throw InputError("frame: the two rows are not mirror images");
  for (int t = 0; t < g.tracks; ++t) {
    g.track_y[0].push_back(n0_edge + g.nmos_finger_max + g.track_margin + t * g.track_pitch);
    g.track_y[1].push_back(p1_edge + g.pmos_finger_max + g.track_margin + t * g.track_pitch);
  }
  if (n0_edge + g.nmos_finger_max > frame.psd_device_y0[0] - psd_space_gate ||
      p0_edge - g.pmos_finger_max < frame.psd_device_y0[0] + psd_enclose_gate)
    throw InputError("frame: the channel side of the bands breaks pSD_i or pSD_j");
  int first_gap = g.track_margin;
  if (first_gap - g.cont / 2 < g.cont_poly_to_activ || first_gap - g.pad_half() < g.poly_to_activ)
    throw InputError("frame: the first track is too close to the devices for a gate contact");

  g.bands["n0"] = {"n0", 'n', 0, Side::lower, n0_edge, 0, false, "VSS", g.nmos_finger_max};
  g.bands["p0"] = {"p0", 'p', 0, Side::upper, p0_edge, vdd, true, "VDD", g.pmos_finger_max};
  g.bands["vddl"] = {"vddl", 'p', 0, Side::upper, p0_edge, vdd, true, "", g.pmos_finger_max};
  g.bands["p1"] = {"p1", 'p', 1, Side::lower, p1_edge, vdd, false, "VDD", g.pmos_finger_max};
  g.bands["n1"] = {"n1", 'n', 1, Side::upper, n1_edge, top, true, "VSS", g.nmos_finger_max};

  // Least distances in columns and tracks. A segment end, a contact's Metal1
  // pad and a via's Metal1 pad reach at most wire_half past their column.
  int H = g.half_pitch, P = g.track_pitch;
  int wire_half = std::max({g.m1_width / 2, g.cont / 2 + g.cont_m1_endcap, g.via / 2 + g.via_m1_endcap});
  int gate_half = g.gate_length / 2;
  g.segment_gap = ceil_div(g.m1_space + 2 * wire_half, H);
  g.stub_gap = ceil_div(g.m1_space + wire_half + g.m1_width / 2, H);
  g.contact_gap = std::max(ceil_div(g.cont_space + g.cont, H), ceil_div(g.poly_space + 2 * g.pad_half(), H));
  g.poly_gap = ceil_div(g.poly_space + 2 * g.pad_half(), H);
  g.poly_tracks = ceil_div(g.poly_space + 2 * g.pad_half(), P);
  g.stub_tracks = ceil_div(g.m1_space + g.m1_width, P);
  g.metal2_gap = std::max({ceil_div(g.m2_space + g.m2_width, H), ceil_div(g.via_space + g.via, H)});
  g.strap_gap = std::max({ceil_div(g.m2_space + 2 * g.strap_reach(), H), ceil_div(g.via_space + g.via, H)});
  g.strap_crossing = std::max({ceil_div(g.m2_space + g.strap_reach() + g.m2_width / 2, H), ceil_div(g.via_space + g.via, H)});
  while ((static_cast<long long>(g.area_columns) * H + g.m1_width) * g.m1_width <= g.m1_min_area) ++g.area_columns;
  g.metal2_tracks = ceil_div(g.m2_space + 2 * (g.via / 2 + g.via_m2_endcap), P);
  g.blocking_reach = g.m2_width + g.m2_space;

  // A Metal2 stub's pad at its diffusion column holds the Metal1 area alone,
  // since a narrow PCell strip adds too little to it.
  int stub_height = g.via + 2 * g.via_m1_endcap;
  int stub_width = g.via + 2 * g.via_m1_enclosure;
  while (static_cast<long long>(stub_width) * stub_height <= g.m1_min_area) stub_width += 20;
  g.stub_pad[0] = stub_width / 2;
  g.stub_pad[1] = stub_height / 2;

  // The router lands a Via1 on a pin with a Metal2 pad, Mn_c past the via
  // across the pin and V1_c1 along it.
  g.landing_pad[0] = g.via / 2 + g.via_m2_enclosure;
  g.landing_pad[1] = g.via / 2 + g.via_m2_endcap;

  // What the encoding takes for granted about neighbouring columns
  if (2 * H - g.m1_width < g.m1_space || 2 * H - 2 * g.diffusion_half < g.activ_space ||
      2 * H - 2 * gate_half < g.poly_space || H - gate_half - g.pad_half() >= g.poly_space ||
      g.poly_gap > 2 || g.stub_tracks < 1 || g.via + 2 * g.via_m1_enclosure > P - g.m1_space ||
      g.metal2_gap > 2 || 2 * H - 2 * g.stub_pad[0] < g.m1_space)
    throw InputError("rules: the column grid of H = " + std::to_string(H) +
                     " nm does not meet the spacings that the encoding assumes");

  // column origin puts an even column under the VDDL pin
  g.edge_margin = ceil_div(g.activ_space, 2);
  int least = g.edge_margin + g.diffusion_half;
  int pitch2 = 2 * g.half_pitch;
  g.origin = ((frame.vddl_pin_x % pitch2) + pitch2) % pitch2;
  while (g.origin < least) g.origin += pitch2;
  g.pin_column = (frame.vddl_pin_x - g.origin) / g.half_pitch;

  // VDDL island and the VDD NWell after it
  int island_left = frame.neighbour_nwell_reach + g.nwell_gap + g.nwell_enclose_p;
  g.island_start = 0;
  while (g.x(g.island_start) - g.diffusion_half < island_left) g.island_start += 2;
  if (g.island_start > g.pin_column)
    throw InputError("frame: the VDDL pin lies left of the first island column");
  g.island_gap = ceil_div(2 * g.diffusion_half + 2 * g.nwell_enclose_p + g.nwell_gap, g.half_pitch);
  g.island_gap += g.island_gap % 2;

  int keep = frame.vddl_pin_width / 2 + g.m2_space + g.m2_width / 2;
  g.metal2_keepout = ceil_div(keep, g.half_pitch) - 1;
  g.strap_keepout = ceil_div(frame.vddl_pin_width / 2 + g.m2_space + g.strap_reach(), g.half_pitch) - 1;

  // Island tie pad, square, big enough for Via1 and the Metal1 area. Its
  // Activ is square too and meets Act_d. Both sit just above the VDD rail.
  int side = std::max(g.via + 2 * g.via_m1_endcap, g.cont + 2 * g.cont_m1_endcap);
  while (static_cast<long long>(side) * side <= g.m1_min_area) side += 10;
  g.tie_pad = side;
  g.neighbour_reach = frame.neighbour_nwell_reach;
  int activ_side = g.cont + 2 * cont_activ;
  while (static_cast<long long>(activ_side) * activ_side <= g.activ_min_area) activ_side += 10;
  int tie_mid = vdd + rail_half + g.m1_space + side / 2;
  g.tie_activ = activ_side;
  g.tie_y[0] = tie_mid - activ_side / 2;
  g.tie_y[1] = tie_mid + activ_side / 2;
  // VDDL source pad, Via1 wide, tall enough for the Metal1 area
  int pad_width = g.via + 2 * g.via_m1_enclosure;
  g.vddl_pad_height = std::max(g.via + 2 * g.via_m1_endcap, static_cast<int>((g.m1_min_area + pad_width - 1) / pad_width));
  g.vddl_pad_height += (10 - g.vddl_pad_height % 10) % 10 + 10;

  g.vdd_nwell_y0 = frame.vdd_nwell_y[0];
  g.psd_device_y[0] = frame.psd_device_y0[0];
  g.psd_device_y[1] = frame.psd_device_y0[1];
  g.pin_spot = g.via / 2;
  g.rail_width = frame.rail_width;
  g.vdd_rail_y = frame.vdd_rail_y;
  g.vss_rails_y = frame.vss_rails_y;
  g.vddl_pin_x = frame.vddl_pin_x;
  g.vddl_pin_width = frame.vddl_pin_width;
  g.vddl_pin_y[0] = frame.vddl_pin_y[0];
  g.vddl_pin_y[1] = frame.vddl_pin_y[1];
  return g;
}

void check_devices(const Cell& cell, const Geometry& g) {
  for (auto& d : cell.devices) {
    std::string where = d.name + " (line " + std::to_string(d.line) + ")";
    auto& band = g.bands.at(d.band);
    if (band.kind != d.kind)
      throw InputError(where + ": a " + std::string(d.kind == 'n' ? "NMOS" : "PMOS") +
                       " cannot sit in band " + d.band);
    if (d.finger_width > band.finger_max)
      throw InputError(where + ": finger width " + std::to_string(d.finger_width) +
                       " nm exceeds the " + d.band + " band limit of " +
                       std::to_string(band.finger_max) + " nm");
    int k = g.steps(d);
    if (k < 0)
      throw InputError(where + ": L = " + std::to_string(d.length) + " nm is off the column grid of L = " +
                       std::to_string(g.gate_length) + " + " + std::to_string(2 * g.half_pitch) + " k nm");

    // the PCell must draw it on the grid
    const Footprint* f = g.footprint(d);
    if (!f) throw InputError(where + ": no measured footprint for this size");
    int base = centre(f->diffusion_columns[0]);
    int pitch = 2 * (k + 1) * g.half_pitch;
    for (int j = 0; j <= d.fingers; ++j)
      if (centre(f->diffusion_columns[j]) != base + j * pitch)
        throw InputError(where + ": the PCell puts its contact columns off the column grid");
    for (int i = 0; i < d.fingers; ++i)
      if (f->gates[i].first != base + i * pitch + g.gate_edge ||
          f->gates[i].second != base + (i + 1) * pitch - g.gate_edge)
        throw InputError(where + ": the PCell puts its gates off the column grid");

    std::string well = d.kind == 'n' ? "VSS" : (d.band == "vddl" ? "VDDL" : "VDD");
    if (d.bulk != well) throw InputError(where + ": bulk must be " + well + " in band " + d.band);
    std::string supply = d.band == "vddl" ? std::string("VDDL") : band.power;

    // A tied gate's contact is joined to a diffusion column of its own device
    // on the supply, so that supply must be the band's and on the device.
    if (is_power(d.gate) && d.gate != supply)
      throw InputError(where + ": the gate is on " + d.gate + ", which band " + d.band +
                       " cannot reach; a gate is tied only to its band's supply, " + supply);
    if (is_power(d.gate) && d.source != supply && d.drain != supply)
      throw InputError(where + ": the gate is on " + supply + ", but no diffusion column of " + d.name + " is on " +
                       supply + " to tie it to");
    for (auto& net : {d.source, d.drain}) {
      if (!is_power(net)) continue;
      if (net != supply) throw InputError(where + ": " + net + " cannot be reached from band " + d.band);
    }
  }

  // A net that meets only gates and is no port floats.
  std::set<std::string> driven(cell.ports.begin(), cell.ports.end());
  for (auto& d : cell.devices) driven.insert({d.source, d.drain});
  for (auto& d : cell.devices)
    if (!driven.count(d.gate))
      throw InputError(d.name + " (line " + std::to_string(d.line) + "): gate net '" + d.gate +
                       "' reaches no diffusion and no port, so it floats");
}

std::string gate_route(const Device& d) { return is_power(d.gate) ? "tie " + d.name : d.gate; }

bool is_tie(const std::string& net) { return net.compare(0, 4, "tie ") == 0; }

}  // namespace daxlate
