// Short tests of the placer, one per CTest entry. Each is written to fail on a
// wrong engine: the expected numbers are worked out by hand in the comments.
#include <functional>
#include <iostream>
#include <sstream>

#include <boost/json/src.hpp>

#include "placer.h"

using namespace daxlate;

namespace {

std::string cases, deck, footprints, frame;

int failures = 0;
#define EXPECT(cond)                                                               \
  do {                                                                             \
    if (!(cond)) {                                                                 \
      std::cerr << __FILE__ << ":" << __LINE__ << ": expected " #cond << "\n";     \
      ++failures;                                                                  \
    }                                                                              \
  } while (0)

std::string case_path(const std::string& file) { return cases + "/" + file; }

Cell load(const std::string& name) {
  Cell cell = read_spice(cases + "/" + name + ".spice");
  read_floorplan(cases + "/" + name + ".floor", cell);
  return cell;
}

Geometry geometry() { return derive_geometry(read_rules(deck), read_frame(frame), read_footprints(footprints)); }

Result solve(const Cell& cell, const Geometry& g, int sites, std::function<void(Encoder&)> extra = {}) {
  Encoder encoder(cell, g, sites, 1, 20000000);
  if (extra) extra(encoder);
  Result r = encoder.check();
  if (r == Result::sat) check_solution(cell, g, encoder.solution());
  return r;
}

// The lemma against every order and flip of each band of up to seven devices.
void strip_lemma() {
  int bands_tried = 0;
  for (auto name : {"inverter", "pulldown", "chain_wide_first", "chain_wide_last", "mixed_bands"}) {
    Cell cell = load(name);
    std::map<std::string, std::vector<const Device*>> bands;
    for (auto& d : cell.devices) bands[d.band].push_back(&d);
    for (auto& [band, devices] : bands) {
      if (devices.size() > 7) continue;
      int lemma = least_strips(devices), brute = least_strips_brute_force(devices);
      if (lemma != brute)
        std::cerr << name << " " << band << ": lemma " << lemma << ", brute force " << brute << "\n";
      EXPECT(lemma == brute);
      ++bands_tried;
    }
  }
  // mixed_bands n0: widths 500 (Q-VSS, Q-VSS, Z-Y), 400 (X-Q, Y-X, Y-VSS) and a
  // two-finger 500 device whose ends are both VSS. Width 500 gives the components
  // {Q, VSS} with the VSS loop (even degrees, one strip) and {Z, Y} (one strip);
  // width 400 is one path Q-X-Y-VSS (one strip). Three strips in all.
  Cell mixed = load("mixed_bands");
  std::vector<const Device*> n0;
  for (auto& d : mixed.devices)
    if (d.band == "n0") n0.push_back(&d);
  EXPECT(least_strips(n0) == 3);
  EXPECT(bands_tried >= 8);
}

// The VDD inverter. Columns sit at x = 330 + 255 c and a cell of n sites
// offers columns up to (480 n - 585) / 255, so the lower bound is 3 sites
// (columns 0 to 3) for bands of three columns. A pin's Metal1 must cover two
// Via1 spots at 480 k +- 95, which from column 0 needs the segment to reach
// column 3. At 3 sites both A and X would span columns 0 to 3, and X's stubs
// come into the channel from both sides next to A's contact, so A could sit on
// no track: unsat. Without pin sides, 4 sites route: the devices flip to put
// X on column 0, A's contact jogs to column 2 and A spans columns 2 to 5.
// With A on the left, A takes columns 0 to 3 and X's stubs must stay two
// columns clear of it, on column 6 at the least, and X's spots must lie right
// of A's: columns up to 7 are needed, which is 5 sites.
void least_width() {
  Geometry g = geometry();
  Cell free = read_spice(cases + "/inverter.spice");
  read_floorplan(cases + "/inverter_no_sides.floor", free);
  EXPECT(lower_bound_sites(free, g) == 3);
  EXPECT(solve(free, g, 3) == Result::unsat);
  EXPECT(solve(free, g, 4) == Result::sat);

  Cell sided = load("inverter");
  EXPECT(lower_bound_sites(sided, g) == 3);
  EXPECT(solve(sided, g, 4) == Result::unsat);
  EXPECT(solve(sided, g, 5) == Result::sat);
}

// A Metal1 stub from n0 at X's column may not pass a track on which A's
// segment reaches that column. With A's segment held across X's column, A
// below X is refused, while A above X is routable, and so is A below X when
// X's stub rises on Metal2.
void crossing_stub() {
  Geometry g = geometry();
  Cell cell = load("pulldown");
  int sites = 4;
  auto across = [](Encoder& e) {
    z3::expr x_column = z3::ite(e.flip("XMN"), e.start("XMN"), e.start("XMN") + 2);
    e.add(e.left("A", 0) <= x_column && x_column <= e.right("A", 0));
  };
  auto below = [&](Encoder& e) {
    across(e);
    e.add(e.track("A", 0) < e.track("X", 0));
  };
  auto below_metal1 = [&](Encoder& e) {
    below(e);
    e.add(!e.metal2("XMN", 1));
  };
  auto above = [&](Encoder& e) {
    across(e);
    e.add(e.track("A", 0) > e.track("X", 0));
  };
  EXPECT(solve(cell, g, sites, below_metal1) == Result::unsat);
  EXPECT(solve(cell, g, sites, below) == Result::sat);
  EXPECT(solve(cell, g, sites, above) == Result::sat);

  // the model check refuses a hand-made crossing too
  Solution s;
  s.sites = sites;
  s.start["XMN"] = 0;
  s.mirror["XMN"] = false;        // VSS on 0, gate on 1, X on 2
  s.contact["XMN"] = {1};
  s.routes[0]["X"] = {1, 2, 2};   // X on track 1
  s.routes[0]["A"] = {0, 0, 3};   // A on track 0 across column 2
  s.pin_channel["A"] = 0;
  s.pin_channel["X"] = 0;
  bool refused = false;
  try {
    check_solution(cell, g, s);
  } catch (const std::runtime_error& e) {
    refused = std::string(e.what()).find("crosses") != std::string::npos;
  }
  EXPECT(refused);
}

// Two contacts of A on one track: the NMOS flipped on columns 0 to 2 with its
// contact jogged to column 2, the PMOS on columns 2 to 4. A contact of the PMOS
// on column 2 routes, one on its gate at column 3 stands 95 nm from the other
// and breaks Cnt_b.
void contact_spacing() {
  Geometry g = geometry();
  Cell cell = read_spice(cases + "/inverter.spice");
  read_floorplan(cases + "/inverter_no_sides.floor", cell);
  auto placed = [](int pmos_contact) {
    return [pmos_contact](Encoder& e) {
      e.add(e.start("XMN") == 0 && e.flip("XMN") && e.contact("XMN") == 2);
      e.add(e.start("XMP") == 2 && !e.flip("XMP") && e.contact("XMP") == pmos_contact);
    };
  };
  EXPECT(solve(cell, g, 5, placed(2)) == Result::sat);
  EXPECT(solve(cell, g, 5, placed(3)) == Result::unsat);
}

std::string refusal(const Cell& cell, const Geometry& g, const Solution& s) {
  try {
    check_solution(cell, g, s);
  } catch (const std::runtime_error& e) {
    return e.what();
  }
  return "";
}

// The pulldown case placed by hand, with VSS on column 0, the gate on 1 and
// X on 2, A's landing spots at 480 and 960 and X's at 960 and 1440.
Solution pulldown_model(const std::string& device = "XMN", const std::string& gate = "A") {
  Solution s;
  s.sites = 4;
  s.start[device] = 0;
  s.mirror[device] = false;
  s.contact[device] = 1;
  s.pin_channel[gate] = 0;
  s.pin_channel["X"] = 0;
  s.routes[0][gate] = {1, 0, 3};
  s.routes[0]["X"] = {0, 2, 5};
  return s;
}

// Hand-made models that the model check must refuse, each beside one that it
// accepts: an open pin, two nets overlapping on a track, and the gate pads of
// two nets in one column one track apart.
void model_check() {
  Geometry g = geometry();
  Cell pulldown = load("pulldown");
  Solution s = pulldown_model();
  std::string clean = refusal(pulldown, g, s);
  if (!clean.empty()) std::cerr << clean << "\n";
  EXPECT(clean.empty());

  Solution open = s;
  open.routes[0]["A"] = {1, 3, 5};  // A's contact on column 1 is off its segment
  EXPECT(refusal(pulldown, g, open).find("misses a pin") != std::string::npos);

  Solution overlap = s;
  overlap.routes[0]["A"] = {0, 0, 2};  // A on X's track, reaching column 2
  EXPECT(refusal(pulldown, g, overlap).find("overlap") != std::string::npos);

  Solution short_pin = s;
  short_pin.routes[0]["A"] = {1, 0, 2};  // reaches 1035, short of the spot at 960 + 95
  EXPECT(refusal(pulldown, g, short_pin).find("pin A has no two open landing spots") != std::string::npos);

  // Both devices start on column 4 with their contacts jogged onto it, X and
  // Y come in on column 6 from below and above. A's pad on track 0 and B's on
  // track 2 are 480 nm apart, on tracks 1 and 2 only 90 nm.
  Cell two = load("two_nets");
  Solution v;
  v.sites = 7;
  v.start = {{"XMN", 4}, {"XMP", 4}};
  v.mirror = {{"XMN", false}, {"XMP", false}};
  v.contact = {{"XMN", 4}, {"XMP", 4}};
  v.pin_channel = {{"A", 0}, {"B", 0}, {"X", 0}, {"Y", 0}};
  v.routes[0]["A"] = {0, 0, 4};
  v.routes[0]["X"] = {1, 6, 9};
  v.routes[0]["B"] = {2, 0, 4};
  v.routes[0]["Y"] = {2, 6, 9};
  clean = refusal(two, g, v);
  if (!clean.empty()) std::cerr << clean << "\n";
  EXPECT(clean.empty());

  Solution pads = v;
  pads.routes[0]["A"] = {1, 0, 4};
  EXPECT(refusal(two, g, pads).find("GatPoly space under 180 nm") != std::string::npos);
}

// Names with a quote, a backslash and control characters, in the placement
// file of the pulldown made by hand as in model_check. The file must parse
// as JSON and give every name back unchanged. A name of plain letters is
// written as it is.
void json_names() {
  EXPECT(json_string("XMN1") == "\"XMN1\"");
  EXPECT(json_string("a\"b\\c\n\t\x01\x1f") == "\"a\\\"b\\\\c\\n\\t\\u0001\\u001f\"");

  Geometry g = geometry();
  Cell cell = load("pulldown");
  const std::string cell_name = "pull\"down\\", device = "X\tMN\x01", net = "A\"\\\n\x1f";
  cell.name = cell_name;
  for (auto& d : cell.devices) {
    EXPECT(d.name == "XMN" && d.gate == "A");
    d.name = device;
    d.gate = net;
  }
  for (auto& port : cell.ports)
    if (port == "A") port = net;
  Solution s = pulldown_model(device, net);
  std::string clean = refusal(cell, g, s);
  if (!clean.empty()) std::cerr << clean << "\n";
  EXPECT(clean.empty());

  boost::json::value file;
  try {
    file = boost::json::parse(placement_json(cell, g, s));
  } catch (const std::exception& e) {
    std::cerr << "the placement file does not parse: " << e.what() << "\n";
    ++failures;
    return;
  }
  auto& top = file.as_object();
  EXPECT(top.at("cell").as_string() == cell_name);
  EXPECT(top.at("devices").as_array().size() == 1);
  EXPECT(top.at("devices").as_array()[0].as_object().at("name").as_string() == device);
  std::set<std::string> pins, nets;
  for (auto& pin : top.at("pins").as_array()) pins.insert(std::string(pin.as_object().at("name").as_string()));
  for (auto& shape : top.at("shapes").as_array()) nets.insert(std::string(shape.as_object().at("net").as_string()));
  EXPECT((pins == std::set<std::string>{net, "X"}));
  EXPECT(nets.count(net) && nets.count("X"));
}

// build_cell.py draws the rails and the VDDL pin from frame.json, so the
// placement file holds none of them. The model check still sees them in
// cell_shapes. A copy of the pin in the placement file would give the same
// GDS and pass DRC, which is why this case looks at the file itself. The
// pulldown has no VDDL port, so it gets no VDDL pin, and the file says so.
void frame_shapes() {
  Geometry g = geometry();
  Cell cell = load("pulldown");
  Solution s = pulldown_model();
  std::string clean = refusal(cell, g, s);
  if (!clean.empty()) std::cerr << clean << "\n";
  EXPECT(clean.empty());

  int width = s.sites * g.site_width, rail = g.rail_width / 2;
  std::vector<int> vddl_pin = {g.vddl_pin_x - g.vddl_pin_width / 2, g.vddl_pin_y[0], g.vddl_pin_x + g.vddl_pin_width / 2,
                               g.vddl_pin_y[1]};
  std::vector<std::vector<int>> frame_boxes = {{0, g.vdd_rail_y - rail, width, g.vdd_rail_y + rail}};
  for (int y : g.vss_rails_y) frame_boxes.push_back({0, y - rail, width, y + rail});
  std::set<std::vector<int>> drawn_boxes;
  for (auto& shape : cell_shapes(cell, g, s))
    drawn_boxes.insert({shape.box[0], shape.box[1], shape.box[2], shape.box[3]});
  for (auto& box : frame_boxes) EXPECT(drawn_boxes.count(box));
  EXPECT(!drawn_boxes.count(vddl_pin));
  frame_boxes.push_back(vddl_pin);

  auto file = boost::json::parse(placement_json(cell, g, s)).as_object();
  EXPECT(file.at("vddl_pin").as_bool() == false);
  int shapes = 0;
  for (auto& shape : file.at("shapes").as_array()) {
    std::vector<int> box;
    for (auto& v : shape.as_object().at("box").as_array()) box.push_back(static_cast<int>(v.as_int64()));
    for (auto& frame_box : frame_boxes)
      if (box == frame_box) {
        std::cerr << "frame shape in the placement file: " << boost::json::serialize(shape) << "\n";
        ++failures;
      }
    ++shapes;
  }
  EXPECT(shapes > 0);
}

// The first daxlate_lshc_1 at seed 2: XMNI flipped on columns 0 to 2 with
// its contact jogged onto column 2, where XMN1 starts, XMN1's contact on its
// second gate at column 5, and both gates on one track. The pad ends 40 nm
// from XMN1's first gate, which is neither a merge nor Gat_b. The encoder
// refuses it, and lets it stand where XMN1's contact sits on column 2 as well. The model check refuses the same layout
// made by hand.
void jog_same_net() {
  Geometry g = geometry();
  Cell cell = load("jog_same_net");
  auto placed = [](int xmn1_contact) {
    return [xmn1_contact](Encoder& e) {
      e.add(e.start("XMNI") == 0 && e.flip("XMNI") && e.contact("XMNI") == 2);
      e.add(e.start("XMN1") == 2 && e.contact("XMN1") == xmn1_contact);
    };
  };
  EXPECT(solve(cell, g, 8, placed(5)) == Result::unsat);
  EXPECT(solve(cell, g, 8, placed(2)) == Result::sat);

  // X from column 0 on track 2, A on track 1, Y from column 4 on track 0
  Solution s;
  s.sites = 8;
  s.start = {{"XMNI", 0}, {"XMN1", 2}};
  s.mirror = {{"XMNI", true}, {"XMN1", false}};
  s.contact = {{"XMNI", 2}, {"XMN1", 2}};
  s.pin_channel = {{"A", 0}, {"X", 0}, {"Y", 0}};
  s.routes[0]["X"] = {2, 0, 3};
  s.routes[0]["A"] = {1, 2, 5};
  s.routes[0]["Y"] = {0, 4, 7};
  std::string clean = refusal(cell, g, s);
  if (!clean.empty()) std::cerr << clean << "\n";
  EXPECT(clean.empty());

  Solution jog = s;
  jog.contact["XMN1"] = 5;
  std::string message = refusal(cell, g, jog);
  EXPECT(message.find("GatPoly space under 180 nm: GatPoly A (0.52, 1.635) - (0.99, 1.935)") != std::string::npos);
}

// Long devices. XPL (L = 0.64 um, k = 1) takes four columns a finger, and
// shares a diffusion column with XPS (L = 0.13 um, two columns), so p0 needs
// 4 + 2 + 1 = 7 columns, 0 to 6, when they share and 9 when they do not.
// Column 6 needs 480 n - 585 >= 6 x 255, so the bound is n = 5 sites; at 4
// sites the last column is 5 and the check is unsat. At 5 sites the solver
// puts XPL on columns 0 to 4 and XPS mirrored on 4 to 6, sharing X on column
// 4, with both contacts jogged onto that column and merged.
void long_mixed() {
  Geometry g = geometry();
  Cell cell = load("long_mixed");
  check_devices(cell, g);
  EXPECT(g.steps(cell.devices[0]) == 1);
  EXPECT(g.finger_columns(cell.devices[0]) == 4);
  EXPECT(g.finger_columns(cell.devices[1]) == 2);
  EXPECT(lower_bound_sites(cell, g) == 5);
  EXPECT(g.last_column(4) == 5 && g.last_column(5) == 7);
  EXPECT(solve(cell, g, 4) == Result::unsat);

  Encoder encoder(cell, g, 5, 1, 20000000);
  EXPECT(encoder.check() == Result::sat);
  if (!failures) {
    Solution s = encoder.solution();
    check_solution(cell, g, s);
    int long_start = s.start.at("XPL"), short_start = s.start.at("XPS");
    EXPECT(long_start + 4 == short_start || short_start + 2 == long_start);
  }
}

// One PMOS of L = 4.21 um (k = 8) takes 2 x 9 = 18 columns from its first
// diffusion column to its last, columns 0 to 18. Column 18 needs
// 480 n - 585 >= 18 x 255 = 4590, so n = 11 sites, with the device ending on
// the last usable column; 10 sites is unsat.
void long_end() {
  Geometry g = geometry();
  Cell cell = load("long_end");
  check_devices(cell, g);
  EXPECT(g.device_columns(cell.devices[0]) == 18);
  EXPECT(lower_bound_sites(cell, g) == 11);
  EXPECT(g.last_column(11) == 18);
  EXPECT(solve(cell, g, 10) == Result::unsat);
  bool ends_last = false;
  EXPECT(solve(cell, g, 11, [&](Encoder& e) { e.add(e.start("XPL") == 0); }) == Result::sat);
  Encoder encoder(cell, g, 11, 1, 20000000);
  if (encoder.check() == Result::sat) ends_last = encoder.solution().start.at("XPL") + 18 == 18;
  EXPECT(ends_last);
}

// A stack of four PMOS in p0: Y, n1, n2, n3 and VDD on columns 0, 2, 4, 6
// and 8 in one strip, or the mirror. n1 to n3 are stack nets, so they take
// neither stub nor track. Columns 0 to 8 need 480 n - 585 >= 8 x 255, so
// n = 6 sites, and 5 sites is unsat. At 6 sites Y takes the top track over
// columns 0 to 3, and A's four contacts lie on the gate columns 1, 3, 5 and
// 7 of a lower track, spanning the landing spots of columns 2 to 5.
void stack_width() {
  Geometry g = geometry();
  Cell cell = load("stack4");
  auto stacks = stack_nets(cell);
  EXPECT(stacks.size() == 3);
  EXPECT(lower_bound_sites(cell, g) == 6);
  EXPECT(solve(cell, g, 5) == Result::unsat);
  Encoder encoder(cell, g, 6, 1, 20000000);
  EXPECT(encoder.check() == Result::sat);
  if (!failures) {
    Solution s = encoder.solution();
    check_solution(cell, g, s);
    EXPECT(!s.routes[0].count("n1") && !s.routes[0].count("n2") && !s.routes[0].count("n3"));
    EXPECT(s.routes[0].count("A") && s.routes[0].count("Y"));
  }
}

// Supplies spelt vdd, Vdd and vss are VDD and VSS, and the cell routes as
// the inverter does: unsat at 3 sites and sat at 4.
void supply_case() {
  Geometry g = geometry();
  Cell cell = read_spice(cases + "/lower_supply.spice");
  read_floorplan(cases + "/lower_supply.floor", cell);
  EXPECT((cell.ports == std::vector<std::string>{"A", "X", "VDD", "VSS"}));
  for (auto& d : cell.devices) {
    EXPECT(d.bulk == "VDD" || d.bulk == "VSS");
    EXPECT(d.source == d.bulk);
  }
  check_devices(cell, g);
  EXPECT(solve(cell, g, 3) == Result::unsat);
  EXPECT(solve(cell, g, 4) == Result::sat);
}

std::vector<std::string> faults_of(std::vector<Shape> shapes) { return check_shapes(shapes, geometry()); }

bool has(const std::vector<std::string>& faults, const std::string& text) {
  for (auto& f : faults)
    if (f.find(text) != std::string::npos) return true;
  return false;
}

// The shape rules at and just past each limit, in both orders where two
// shapes meet. Metal1: 160 wide, 180 apart, 0.09 um2. GatPoly: 180 apart.
void shape_rules() {
  auto m1 = [](const std::string& net, int x1, int y1, int x2, int y2) {
    return Shape{"Metal1", net, "", {x1, y1, x2, y2}, true};
  };
  // space: 180 passes, 175 fails, in both orders
  EXPECT(faults_of({m1("a", 0, 0, 160, 600), m1("b", 340, 0, 500, 600)}).empty());
  EXPECT(has(faults_of({m1("a", 0, 0, 160, 600), m1("b", 335, 0, 495, 600)}), "Metal1 space under 180"));
  EXPECT(has(faults_of({m1("b", 335, 0, 495, 600), m1("a", 0, 0, 160, 600)}), "Metal1 space under 180"));
  // corners: 130 and 130 apart is 184 nm and passes, 125 and 125 is 177 nm
  EXPECT(faults_of({m1("a", 0, 0, 160, 600), m1("b", 290, 730, 450, 1330)}).empty());
  EXPECT(has(faults_of({m1("a", 0, 0, 160, 600), m1("b", 285, 725, 445, 1325)}), "space"));
  // width: 160 passes, 155 fails
  EXPECT(has(faults_of({m1("a", 0, 0, 155, 600)}), "Metal1 narrower than 160"));
  // area: 150 x 600 = 90000 passes, 160 x 560 = 89600 fails
  EXPECT(faults_of({m1("a", 0, 0, 160, 570)}).empty());
  EXPECT(has(faults_of({m1("a", 0, 0, 160, 560)}), "Metal1 area 89600"));
  // short: two nets that touch, in both orders
  EXPECT(has(faults_of({m1("a", 0, 0, 160, 600), m1("b", 160, 0, 320, 600)}), "short"));
  EXPECT(has(faults_of({m1("b", 160, 0, 320, 600), m1("a", 0, 0, 160, 600)}), "short"));
  // a notch of one net: a U with a 100 nm slot fails, filled it passes
  std::vector<Shape> u = {m1("a", 0, 0, 160, 600), m1("a", 260, 0, 420, 600), m1("a", 0, 600, 420, 760)};
  EXPECT(has(faults_of(u), "Metal1 notch under 180"));
  u.push_back(m1("a", 100, 0, 320, 600));
  EXPECT(faults_of(u).empty());
  // an inner corner is no notch
  EXPECT(faults_of({m1("a", 0, 0, 160, 760), m1("a", 0, 600, 600, 760)}).empty());
  // poly of one net 40 nm apart, as the jogged pad beside a gate
  auto poly = [](int x1, int y1, int x2, int y2) { return Shape{"GatPoly", "A", "", {x1, y1, x2, y2}, true}; };
  EXPECT(has(faults_of({poly(0, 0, 300, 300), poly(340, 0, 470, 600)}), "GatPoly notch under 180") ||
         has(faults_of({poly(0, 0, 300, 300), poly(340, 0, 470, 600)}), "GatPoly space under 180"));
  EXPECT(faults_of({poly(0, 0, 300, 300), poly(480, 0, 610, 600)}).empty());
  // Metal2 keeps Mn_b = 210, in both orders
  auto m2 = [](const std::string& net, int x1, int x2) { return Shape{"Metal2", net, "", {x1, 0, x2, 1000}, true}; };
  EXPECT(faults_of({m2("a", 0, 200), m2("b", 410, 610)}).empty());
  EXPECT(has(faults_of({m2("b", 405, 605), m2("a", 0, 200)}), "Metal2 space under 210"));
  // Engine poly keeps Gat_d = 70 from another device's Activ, a gate
  // contact Cnt_e = 140 from any Activ, and poly may touch only its own
  auto activ = [](const std::string& device, int x1, int x2) {
    return Shape{"Activ", "", device, {x1, 0, x2, 500}, false};
  };
  auto gate = [](const std::string& device, int x1, int y1, int x2, int y2) {
    return Shape{"GatPoly", "A", device, {x1, y1, x2, y2}, true};
  };
  EXPECT(faults_of({activ("D1", 0, 1000), gate("D2", 1070, 0, 1370, 600)}).empty());
  EXPECT(has(faults_of({gate("D2", 1065, 0, 1365, 600), activ("D1", 0, 1000)}), "GatPoly to Activ under 70"));
  EXPECT(faults_of({activ("D1", 0, 1000), gate("D1", 400, 500, 530, 900)}).empty());
  EXPECT(has(faults_of({activ("D1", 0, 1000), gate("D2", 400, 500, 530, 900)}), "meets another device's Activ"));
  auto contact = [](int y) { return Shape{"Cont", "A", "D1", {400, y, 560, y + 160}, true}; };
  EXPECT(faults_of({activ("D1", 0, 1000), contact(640)}).empty());
  EXPECT(has(faults_of({contact(635), activ("D1", 0, 1000)}), "gate Cont to Activ under 140"));
  // a layer without rules, and an empty box
  EXPECT(has(faults_of({Shape{"Metal9", "a", "", {0, 0, 500, 500}, true}}), "no rules for layer Metal9"));
  EXPECT(has(faults_of({m1("a", 0, 0, 0, 600)}), "empty box"));
}

// Whether the model check refuses a solution with Q's crossing moved onto a
// column beside A's landing spots.
bool blocks_pin_a(const Cell& cell, const Geometry& g, const Solution& s, int column) {
  Solution blocked = s;
  blocked.crossings["Q"] = column;
  for (int ch = 0; ch < 2; ++ch) {
    auto& r = blocked.routes[ch]["Q"];
    r.left = std::min(r.left, column);
    r.right = std::max(r.right, column);
  }
  std::string message = refusal(cell, g, blocked);
  if (message.find("landing spots") == std::string::npos) std::cerr << message << "\n";
  return message.find("pin A has no two open landing spots") != std::string::npos;
}

// A router lands a Via1 and a 200 nm Metal2 pad on a landing spot, which
// keeps Mn_b = 210 from a 200 nm Metal2 crossing, 410 nm centre to centre.
// Q's Metal2 ends 145 below its track in channel 0, 245 above the track
// under it, so a pad there (145 high) is 100 from it. With A's spots at 960
// and 1440 and A on the track under Q, Q's crossing on column 3 (x = 1095)
// or 5 (1605) blocks a spot, and on column 6 (1860, 420 from 1440) it does
// not. The model check refuses the blocked layout made from the open one.
void crossing_pin() {
  Geometry g = geometry();
  Cell cell = load("crossing_pin");
  auto placed = [](int column) {
    return [column](Encoder& e) {
      e.add(e.pin_spot("A") == 2 && e.crossing("Q") == column && e.track("A", 0) + 1 == e.track("Q", 0));
    };
  };
  EXPECT(solve(cell, g, 8, placed(3)) == Result::unsat);
  EXPECT(solve(cell, g, 8, placed(5)) == Result::unsat);

  Encoder encoder(cell, g, 8, 1, 20000000);
  placed(6)(encoder);
  encoder.add(encoder.left("A", 0) >= 2 && encoder.right("A", 0) <= 5);
  EXPECT(encoder.check() == Result::sat);
  if (failures) return;
  Solution s = encoder.solution();
  EXPECT(refusal(cell, g, s).empty());
  EXPECT(blocks_pin_a(cell, g, s, 5));
}

// The keep-out of a landing spot from another net's crossing, at its edge.
// A router's Via1 pad on a spot reaches V1_a / 2 + Mn_c = 95 + 5 = 100 each
// side in x, a crossing's Metal2 is Mn_a = 200 wide, and Mn_b is 210, so a
// spot keeps 100 + 210 + 200 / 2 = 410 from the crossing's centre. Q takes
// the track under A's, and its Metal2 runs up from there through A's track
// to channel 1. A's spots at 480 and 960 (pin spot 1) need its segment over
// columns 0 to 3 (x = 330 + 255 c, 330 - 80 <= 385 and 1095 + 80 >= 1055),
// where no other pair of spots fits. Q's crossing on column 4 (x = 1350)
// stands 390 from the spot at 960 and is refused; a keep-out short of
// Mn_a / 2, 310, would take it. On column 5 (1605, 645 from 960) it routes.
// The model check refuses column 4 too, where the pad would stand
// 390 - 100 - 100 = 190 from Q's Metal2.
void landing_keepout() {
  Geometry g = geometry();
  Cell cell = load("crossing_pin");
  EXPECT(g.landing_pad[0] == 100 && g.m2_space == 210 && g.m2_width == 200);
  EXPECT(g.x(4) == 1350 && g.x(5) == 1605);
  auto placed = [](int column) {
    return [column](Encoder& e) {
      e.add(e.pin_spot("A") == 1 && e.right("A", 0) <= 3 && e.crossing("Q") == column &&
            e.track("Q", 0) + 1 == e.track("A", 0));
    };
  };
  Encoder at_edge(cell, g, 8, 1, 20000000);
  placed(4)(at_edge);
  Result edge = at_edge.check();
  std::cerr << "crossing on column 4 beside the spot at 960: " << result_name(edge) << "\n";
  EXPECT(edge == Result::unsat);

  Encoder past(cell, g, 8, 1, 20000000);
  placed(5)(past);
  Result open = past.check();
  std::cerr << "crossing on column 5: " << result_name(open) << "\n";
  EXPECT(open == Result::sat);
  if (failures) return;
  Solution s = past.solution();
  std::string clean = refusal(cell, g, s);
  if (!clean.empty()) std::cerr << clean << "\n";
  EXPECT(clean.empty());

  EXPECT(blocks_pin_a(cell, g, s, 4));
}

// n0 fingers may be 630 nm wide, one grid step more is refused.
void finger_limit() {
  Geometry g = geometry();
  EXPECT(g.nmos_finger_max == 630);
  Cell at = load("finger_limit");
  bool accepted = true;
  try {
    check_devices(at, g);
  } catch (const InputError&) {
    accepted = false;
  }
  EXPECT(accepted);

  Cell past = load("finger_past");
  std::string message;
  try {
    check_devices(past, g);
  } catch (const InputError& e) {
    message = e.what();
  }
  EXPECT(message.find("635 nm exceeds the n0 band limit of 630 nm") != std::string::npos);
}

// Four single-finger devices in a stack make one strip of 9 columns, the lone
// device 3. The widest band sets the bound either way: columns 0 to 8 need
// (480 n - 585) / 255 >= 8, so n = 6.
void bound_order() {
  Geometry g = geometry();
  int first = lower_bound_sites(load("chain_wide_first"), g);
  int last = lower_bound_sites(load("chain_wide_last"), g);
  EXPECT(first == 6);
  EXPECT(last == 6);
}

// The floorplan puts A left and X right, so A's landing spots must come first.
// Without the side lines either order routes at 6 sites.
void pin_sides() {
  Geometry g = geometry();
  Cell sided = load("inverter");
  Cell free = read_spice(cases + "/inverter.spice");
  read_floorplan(cases + "/inverter_no_sides.floor", free);
  auto reversed = [](Encoder& e) { e.add(e.pin_spot("A") > e.pin_spot("X")); };
  EXPECT(solve(sided, g, 6, reversed) == Result::unsat);
  EXPECT(solve(free, g, 6, reversed) == Result::sat);
  EXPECT(solve(sided, g, 6) == Result::sat);
}


bool drawn(const Cell& cell, const Geometry& g, const Solution& s, const std::string& layer, const std::string& net) {
  for (auto& shape : cell_shapes(cell, g, s))
    if (shape.layer == layer && shape.net == net) return true;
  return false;
}

// m reaches XN1's middle column and XN2's end, so it is a strap net with no
// track. A strap's Metal2 reaches 95 + 50 = 145 past its end vias, and the
// VDDL pin's edge lies 150 from its centre at column 10 (x = 2880). An end
// on column 8 (x = 2370) leaves 2880 - 150 - 2370 - 145 = 215 >= Mn_b = 210,
// and one on column 12 the same on the other side. An end on column 10 lies
// under the pin.
void strap_keepout() {
  Geometry g = geometry();
  Cell cell = load("strap_n");
  auto straps = strap_nets(cell);
  EXPECT(straps.size() == 1 && straps[0].net == "m" && straps[0].band == "n0");
  EXPECT(g.pin_column == 10);
  EXPECT(g.strap_keepout == 1);
  auto end_at = [](int column, bool right) {
    return [column, right](Encoder& e) {
      z3::expr other = e.diffusion_column("XN1", 1);
      e.add(e.diffusion_column("XN2", 0) == column && (right ? other < column : other > column));
    };
  };
  EXPECT(solve(cell, g, 12, end_at(10, true)) == Result::unsat);
  EXPECT(solve(cell, g, 12, end_at(10, false)) == Result::unsat);
  EXPECT(solve(cell, g, 12, end_at(12, false)) == Result::sat);

  Encoder encoder(cell, g, 10, 1, 20000000);
  end_at(8, true)(encoder);
  EXPECT(encoder.check() == Result::sat);
  if (failures) return;
  Solution s = encoder.solution();
  check_solution(cell, g, s);
  EXPECT(!s.routes[0].count("m") && !s.routes[1].count("m"));
  EXPECT(drawn(cell, g, s, "Metal2", "m") && drawn(cell, g, s, "Via1", "m"));
}

// s is on both ends of XP1 and the first column of XP2, and XP2's column is
// forced to be the strap's right end. A crossing keeps strap_crossing columns
// from a strap in a PMOS band: Q's
// Metal2 is 200 wide, so a crossing two columns past the strap's end via
// leaves 510 - 145 - 100 = 265 >= 210, and one column past leaves 10.
void strap_crossing() {
  Geometry g = geometry();
  Cell cell = load("strap_p");
  EXPECT(g.strap_crossing == 2);
  auto crossing_past = [](int columns) {
    return [columns](Encoder& e) {
      z3::expr end = e.diffusion_column("XP2", 0);
      e.add(e.diffusion_column("XP1", 0) < end && e.diffusion_column("XP1", 2) < end && e.crossing("Q") == end + columns);
    };
  };
  EXPECT(solve(cell, g, 12, crossing_past(1)) == Result::unsat);
  EXPECT(solve(cell, g, 12, crossing_past(2)) == Result::sat);

  // the same on the strap's left end
  auto crossing_before = [](int columns) {
    return [columns](Encoder& e) {
      z3::expr end = e.diffusion_column("XP2", 0);
      e.add(e.diffusion_column("XP1", 0) > end && e.diffusion_column("XP1", 2) > end && e.crossing("Q") == end - columns);
    };
  };
  EXPECT(solve(cell, g, 12, crossing_before(1)) == Result::unsat);
  EXPECT(solve(cell, g, 12, crossing_before(2)) == Result::sat);
}

// A two-finger PMOS on the island has VDDL on columns 10 and 14. The first
// sits under the pin and a Metal2 strap from the pin reaches the second, so
// AN's crossing must stand two columns past column 14.
void island_strap() {
  Geometry g = geometry();
  Cell cell = load("island_strap");
  auto crossing_at = [](int column) {
    return [column](Encoder& e) { e.add(e.crossing("AN") == column); };
  };
  EXPECT(solve(cell, g, 12, crossing_at(15)) == Result::unsat);
  Encoder encoder(cell, g, 12, 1, 20000000);
  crossing_at(16)(encoder);
  EXPECT(encoder.check() == Result::sat);
  if (failures) return;
  Solution s = encoder.solution();
  check_solution(cell, g, s);
  EXPECT(s.start.at("XPI") == 10);
  EXPECT(drawn(cell, g, s, "Metal2", "VDDL"));
}

// Two straps in one band keep strap_gap between their ends, two columns, where
// their Metal2 ends stand 510 - 2 x 145 = 220 >= 210 apart. A strap inside
// another's span is refused, and ends two columns apart pass the model check.
// Both straps lie right of the VDDL pin's keep-out, from column 12 on.
void strap_overlap() {
  Geometry g = geometry();
  Cell cell = load("strap_two");
  EXPECT(strap_nets(cell).size() == 2);
  EXPECT(g.strap_gap == 2);
  auto nested = [](Encoder& e) {
    e.add(e.start("XN1") < e.start("XN3") && e.start("XN3") < e.start("XN2") && e.start("XN4") < e.start("XN2"));
  };
  EXPECT(solve(cell, g, 20, nested) == Result::unsat);
  auto apart = [](Encoder& e) {
    z3::expr a_end = e.diffusion_column("XN2", 0);
    z3::expr b_end = e.diffusion_column("XN4", 0);
    e.add(e.diffusion_column("XN1", 1) >= 12 && e.diffusion_column("XN1", 1) < a_end && b_end == a_end + 2 &&
          e.diffusion_column("XN3", 1) > b_end);
  };
  EXPECT(solve(cell, g, 20, apart) == Result::sat);
}

// Keep a net that may dogleg on one track in channel 0.
void straight(Encoder& e, const std::string& net) {
  if (e.doglegs(net, 0)) e.add(e.track_after(net, 0) == e.track(net, 0));
}

// Density lemma. n1 and n2 share track 0 with exactly segment_gap (two)
// columns between their ends, and A and X cross that gap on tracks 1 and 2.
// The window of two columns from n1's end holds n1, A and X but not n2, so a
// legal model meets the lemma's bound of three tracks exactly, and the
// relaxation with the same placement and spans must stay sat. A lemma that
// padded each span by the gap would count n2 there too. Four nets forced into
// one window are just past the bound: the relaxation is unsat with the group
// density:0 in its core, and sat once that group is left out.
void density_lemma() {
  Geometry g = geometry();
  Cell cell = load("chain4");
  int sites = 12;
  EXPECT(g.segment_gap == 2 && g.tracks == 3);
  auto meets = [&](Encoder& e, const std::string& net, const z3::expr& x) {
    return e.left(net, 0) <= x + g.segment_gap - 1 && e.right(net, 0) >= x;
  };

  Encoder full(cell, g, sites, 1, 20000000);
  straight(full, "n1");
  straight(full, "n2");
  z3::expr end = full.right("n1", 0);
  full.add(full.track("n1", 0) == 0 && full.track("n2", 0) == 0 && full.left("n2", 0) == end + g.segment_gap);
  full.add(full.left("A", 0) <= end && full.right("A", 0) >= end + g.segment_gap);
  full.add(full.left("X", 0) <= end && full.right("X", 0) >= end + g.segment_gap);
  EXPECT(full.check() == Result::sat);
  if (failures) return;
  Solution s = full.solution();
  check_solution(cell, g, s);
  int x = s.routes[0].at("n1").right;
  auto density = channel_density(cell, g, s, 0);
  EXPECT(density.at(x) == 3);
  EXPECT(lemma_violations(cell, g, s).empty());

  Encoder exact(cell, g, sites, 1, 20000000, Mode::relaxation);
  for (auto& d : cell.devices) {
    exact.add(exact.start(d.name) == s.start.at(d.name) && exact.contact(d.name) == s.contact.at(d.name));
    exact.add(s.mirror.at(d.name) ? exact.flip(d.name) : !exact.flip(d.name));
  }
  for (auto& [net, r] : s.routes[0]) exact.add(exact.left(net, 0) == r.left && exact.right(net, 0) == r.right);
  EXPECT(exact.check() == Result::sat);

  Encoder past(cell, g, sites, 1, 20000000, Mode::relaxation);
  z3::expr at = past.right("n1", 0);
  for (auto net : {"A", "n2", "X"}) past.add(meets(past, net, at));
  EXPECT(past.check() == Result::unsat);
  auto core = past.core();
  EXPECT(std::count(core.begin(), core.end(), "density:0") == 1);
  past.drop_lemma("density:0");
  EXPECT(past.check() == Result::sat);

  // the lemma's evaluation on a written model, one net past the bound
  Solution crowded = s;
  crowded.routes[0].at("n2").left = x;
  auto broken = lemma_violations(cell, g, crowded);
  for (auto& line : broken) std::cerr << line << "\n";
  EXPECT(!broken.empty() && broken.front().rfind("density:0: 4 nets", 0) == 0);
}

// Strip lemma. The n0 band of mixed_bands needs three strips, so at most
// four of its six neighbour pairs share a column. Four shared pairs is the
// exact meet and stays sat; five is just past it, unsat with strips:n0 in
// the core. The density groups are left out, since this cell's gate nets
// fill channel 0 and the density lemma refutes many placements at 16 sites.
void strip_lemma_bound() {
  Geometry g = geometry();
  Cell cell = load("mixed_bands");
  int sites = 16;
  auto strips_only = [](Encoder& e) {
    for (auto& group : e.lemma_groups())
      if (group.rfind("density", 0) == 0) e.drop_lemma(group);
  };
  std::vector<const Device*> n0;
  for (auto& d : cell.devices)
    if (d.band == "n0") n0.push_back(&d);
  int pairs = static_cast<int>(n0.size()) - 1;
  EXPECT(least_strips(n0) == 3 && pairs == 6);

  Encoder exact(cell, g, sites, 1, 20000000, Mode::relaxation);
  strips_only(exact);
  exact.add(exact.shared("n0") == pairs + 1 - 3);
  EXPECT(exact.check() == Result::sat);
  Encoder past(cell, g, sites, 1, 20000000, Mode::relaxation);
  strips_only(past);
  past.add(past.shared("n0") == pairs + 2 - 3);
  EXPECT(past.check() == Result::unsat);
  auto core = past.core();
  EXPECT(std::count(core.begin(), core.end(), "strips:n0") == 1);

  // In chain4, n0 needs two strips, VSS shared by each pair of inverters. A
  // routed model with exactly two passes the evaluation, and one whose n0
  // devices all abut has one strip, under the lemma. Two strips need Metal2
  // stubs here, and the full encoder took more than 20 million rlimit to
  // find them.
  Cell chain = load("chain4");
  std::vector<const Device*> chain_n0;
  for (auto& d : chain.devices)
    if (d.band == "n0") chain_n0.push_back(&d);
  EXPECT(least_strips(chain_n0) == 2);
  Encoder full(chain, g, 12, 1, 200000000);
  full.add(full.shared("n0") == 2);
  Result routed = full.check();
  if (routed != Result::sat) std::cerr << "chain4 at 12 sites with two strips: " << result_name(routed) << "\n";
  EXPECT(routed == Result::sat);
  if (failures) return;
  Solution s = full.solution();
  check_solution(chain, g, s);
  EXPECT(lemma_violations(chain, g, s).empty());
  Solution abutted = s;
  int column = 0;
  for (auto* d : chain_n0) {
    abutted.start[d->name] = column;
    column += g.device_columns(*d);
  }
  auto broken = lemma_violations(chain, g, abutted);
  EXPECT(broken.size() == 1 && broken.front() == "strips:n0: 1 strips, under the lemma's 2");
}

// A drain stub's Metal2 flag, held on or off.
z3::expr stub_on(Encoder& e, const std::string& device, int terminal, bool metal2) {
  return metal2 ? e.metal2(device, terminal) : !e.metal2(device, terminal);
}

// Three inverters in a ring, A to B to C to A, all in channel 0. Each net
// drains one inverter from n0 and from p0 and gates the next, whose two
// contacts stand within its devices, beside its drain columns or on a supply
// column. A Metal1 stub blocks every track that it passes, so a wire that
// comes within a column of another net's n0 stub must lie above that net's
// track, and one that comes within a column of its p0 stub must lie below it.
// A gate net can pass only one of the two drain stubs of the inverter it
// drives. To miss the other, its contact on that device jogs onto the supply
// column and its whole wire stays on that side. Around the ring the three
// wires cannot all do so, and the orders that they ask for close into a cycle
// whatever the placement. The Metal1-only check is unsat from 6 to 9 sites.
//
// The full model needs only the width of the placement. n0 holds three NMOS
// of three columns, and only two of them can share a VSS column, since the
// third would face another net's drain. That takes 5 + 1 + 3 = 9 columns, 0
// to 8, and column 8 needs 480 n - 585 >= 8 x 255, so n = 6 sites. At 5
// sites the last column is 7 and the full check is unsat. At 6 sites two
// Metal2 stubs break the cycle. XN3 and mirrored XP3 start on column 0, with
// C's contacts on column 1 and A's drains on 2 (n0) and 0 (p0). XP1 shares
// VDD on column 2 with its drain B on 4 and A's contact on 3, mirrored XN1
// has B on 4 and A's contact on 5, and XN2 and XP2 start on 6 with C's
// drains on 8 and B's contacts jogged onto column 6. A runs on track 0 over
// columns 0 to 5, C on track 1 over 1 to 8, B on track 2 over 4 to 6. A's p0
// stub on column 0 would pass C's track beside its contacts, and B's n0 stub
// on column 4 would pass both A and C, so these two rise on Metal2. C's n0
// stub on column 8 passes track 0 three columns past A's end, and its p0
// stub passes track 2 two columns, stub_gap, past B's end. With either of the
// two on Metal1 the same routing is unsat. The search's own model is
// printed, and it must use a Metal2 stub or a dogleg.
void three_net_cycle() {
  Geometry g = geometry();
  Cell cell = load("three_net_cycle");
  EXPECT(lower_bound_sites(cell, g) == 6);
  EXPECT(g.last_column(5) == 7 && g.last_column(6) == 9);
  for (int sites = 7; sites <= 9; ++sites) {
    Encoder encoder(cell, g, sites, 1, 20000000, Mode::metal1);
    Result plain = encoder.check();
    if (plain != Result::unsat) std::cerr << "Metal1 only at " << sites << " sites: " << result_name(plain) << "\n";
    EXPECT(plain == Result::unsat);
  }
  EXPECT(solve(cell, g, 5) == Result::unsat);

  // 6 sites as the search tries them, Metal1 only and then full
  Encoder metal1(cell, g, 6, 1, 20000000, Mode::metal1);
  EXPECT(metal1.check() == Result::unsat);
  Encoder encoder(cell, g, 6, 1, 20000000);
  EXPECT(encoder.check() == Result::sat);
  if (failures) return;
  Solution s = encoder.solution();
  check_solution(cell, g, s);
  int escapes = static_cast<int>(s.metal2_stubs.size());
  for (auto& [device, terminal] : s.metal2_stubs) std::cerr << device << " drain stub on Metal2\n";
  for (auto& [net, route] : s.routes[0])
    if (route.dogleg >= 0) {
      std::cerr << net << " doglegs on column " << route.dogleg << "\n";
      ++escapes;
    }
  EXPECT(escapes > 0);

  // the hand-worked routing
  auto routed = [](bool b_metal2, bool a_metal2) {
    return [=](Encoder& e) {
      e.add(e.start("XN3") == 0 && !e.flip("XN3") && e.contact("XN3") == 1);
      e.add(e.start("XP3") == 0 && e.flip("XP3") && e.contact("XP3") == 1);
      e.add(e.start("XP1") == 2 && !e.flip("XP1") && e.contact("XP1") == 3);
      e.add(e.start("XN1") == 4 && e.flip("XN1") && e.contact("XN1") == 5);
      e.add(e.start("XN2") == 6 && !e.flip("XN2") && e.contact("XN2") == 6);
      e.add(e.start("XP2") == 6 && !e.flip("XP2") && e.contact("XP2") == 6);
      e.add(e.track("A", 0) == 0 && e.track("C", 0) == 1 && e.track("B", 0) == 2);
      for (auto net : {"A", "B", "C"}) e.add(e.track_after(net, 0) == e.track(net, 0));
      e.add(stub_on(e, "XN1", 1, b_metal2) && stub_on(e, "XP3", 1, a_metal2));
      for (auto device : {"XP1", "XN2", "XP2", "XN3"}) e.add(!e.metal2(device, 1));
    };
  };
  EXPECT(solve(cell, g, 6, routed(true, true)) == Result::sat);
  EXPECT(solve(cell, g, 6, routed(false, true)) == Result::unsat);
  EXPECT(solve(cell, g, 6, routed(true, false)) == Result::unsat);
}

// The pulldown pair of crossing_pin with XN3 beside it, whose drain Y
// (terminal 1) is held on Metal2 by each case. Diffusion columns are even,
// so a stub moves two columns at a step, and the crossing one.
void metal2_stub_keepouts() {
  Geometry g = geometry();
  Cell cell = load("metal2_stub");
  EXPECT(g.pin_column == 10 && g.metal2_keepout == 1 && g.metal2_gap == 2 && g.metal2_tracks == 2);
  auto y_stub = [](int column, bool metal2) {
    return [=](Encoder& e) { e.add(e.diffusion_column("XN3", 1) == column && stub_on(e, "XN3", 1, metal2)); };
  };

  // The VDDL pin is 300 wide at x = 2880 and a stub's Metal2 200, so their
  // centres keep 150 + 210 + 100 = 460 apart, more than one column and less
  // than two. On column 10 the stub is refused, and on 8 (x = 2370, 260 from
  // the pin's edge) and 12 it routes. On Metal1 it may pass under the pin.
  EXPECT(solve(cell, g, 8, y_stub(10, true)) == Result::unsat);
  EXPECT(solve(cell, g, 8, y_stub(8, true)) == Result::sat);
  EXPECT(solve(cell, g, 8, y_stub(12, true)) == Result::sat);
  EXPECT(solve(cell, g, 8, y_stub(10, false)) == Result::sat);

  // Q's crossing and Y's stub are both 200 wide and keep Mn_b = 210, so
  // their centres stand 410 apart, metal2_gap = 2 columns (510) and not one
  // (255). With Y on track 2 and Q on track 0, Q's Metal2 rises from 145
  // under its track past the whole of Y's stub. With Y's stub on column 2,
  // Q's crossing on column 3 is refused and on column 4 routes, as on
  // columns 1 and 0. With Q two tracks above Y, Q's Metal2 starts 780 - 290
  // = 490 above the end of Y's, and column 1 routes.
  auto crossing = [&](int column, int y_track, int q_track) {
    return [=](Encoder& e) {
      y_stub(2, true)(e);
      e.add(e.crossing("Q") == column && e.track("Y", 0) == y_track && e.track("Q", 0) == q_track);
    };
  };
  EXPECT(solve(cell, g, 7, crossing(3, 2, 0)) == Result::unsat);
  EXPECT(solve(cell, g, 7, crossing(4, 2, 0)) == Result::sat);
  EXPECT(solve(cell, g, 7, crossing(1, 2, 0)) == Result::unsat);
  EXPECT(solve(cell, g, 7, crossing(0, 2, 0)) == Result::sat);
  EXPECT(solve(cell, g, 7, crossing(1, 0, 2)) == Result::sat);

  // A's landing spots at 960 and 1440 (pin spot 2), with A one track above
  // Y. A spot keeps 100 + 210 + 100 = 410 in x from Y's Metal2, which ends
  // 145 above Y's track, 100 under the router's pad. On column 6 (x = 1860)
  // the stub stands 420 from 1440 and routes, on column 4 (1350) it stands
  // 390 from 960 and is refused. On the left, column 0 (330) stands 630 from
  // 960 and column 2 (840) 120. With A two tracks above Y the pad is 490
  // above Y's Metal2, and column 4 routes.
  auto landing = [&](int column, int above) {
    return [=](Encoder& e) {
      y_stub(column, true)(e);
      e.add(e.pin_spot("A") == 2 && e.track("A", 0) == e.track("Y", 0) + above);
    };
  };
  EXPECT(solve(cell, g, 6, landing(6, 1)) == Result::sat);
  EXPECT(solve(cell, g, 6, landing(4, 1)) == Result::unsat);
  EXPECT(solve(cell, g, 6, landing(0, 1)) == Result::sat);
  EXPECT(solve(cell, g, 6, landing(2, 1)) == Result::unsat);
  EXPECT(solve(cell, g, 6, landing(4, 2)) == Result::sat);

  // The model check on hand-made layouts. Mirrored XN1 puts Q on column 2
  // and shares VSS on 4 with XN3, whose drain Y is on 6. A's contacts on 3
  // and 5 lie on track 2 over columns 2 to 5, which hold only the spots 960
  // and 1440. Y takes track 1 over 6 to 9 (spots 1920 and 2400), Q track 0
  // to its crossing on column 0, and mirrored XN2 in n1 has Q on column 0 and
  // B's contact on 1, with B on track 0 over columns 1 to 5 under Q on 2.
  Solution open;
  open.sites = 6;
  open.start = {{"XN1", 2}, {"XN3", 4}, {"XN2", 0}};
  open.mirror = {{"XN1", true}, {"XN3", false}, {"XN2", true}};
  open.contact = {{"XN1", 3}, {"XN3", 5}, {"XN2", 1}};
  open.pin_channel = {{"A", 0}, {"Y", 0}, {"B", 1}};
  open.routes[0]["A"] = {2, 2, 5};
  open.routes[0]["Y"] = {1, 6, 9};
  open.routes[0]["Q"] = {0, 0, 2};
  open.routes[1]["Q"] = {2, 0, 0};
  open.routes[1]["B"] = {0, 1, 5};
  open.crossings["Q"] = 0;
  open.metal2_stubs = {{"XN3", 1}};
  std::string clean = refusal(cell, g, open);
  if (!clean.empty()) std::cerr << clean << "\n";
  EXPECT(clean.empty());

  // XN1 and XN3 two columns to the left put Y's stub on column 4, where its
  // Metal2 overlaps the pad on 1440 in x and ends 100 under it.
  Solution blocked = open;
  blocked.start = {{"XN1", 0}, {"XN3", 2}, {"XN2", 0}};
  blocked.contact = {{"XN1", 1}, {"XN3", 3}, {"XN2", 1}};
  blocked.routes[0]["A"] = {2, 1, 5};
  blocked.routes[0]["Y"] = {1, 4, 7};
  blocked.routes[0]["Q"] = {0, 0, 0};
  EXPECT(refusal(cell, g, blocked).find("pin A has no two open landing spots") != std::string::npos);

  // Mirrored XN3 puts Y on column 2 and shares VSS on 4 with XN1, whose Q is
  // on 6, and XN2 in n1 has Q on 6 too. Q takes track 0 in channel 0 and
  // track 2 in channel 1, and Y rises on Metal2 to track 2. A on track 1
  // over columns 3 to 9 and Y over 2 to 9 both hold the spots 1920 and 2400.
  // Q's crossing on column 4 stands 510 - 200 = 310 from Y's Metal2, and on
  // column 3 only 55.
  Solution apart;
  apart.sites = 7;
  apart.start = {{"XN1", 4}, {"XN3", 2}, {"XN2", 4}};
  apart.mirror = {{"XN1", false}, {"XN3", true}, {"XN2", false}};
  apart.contact = {{"XN1", 5}, {"XN3", 3}, {"XN2", 5}};
  apart.pin_channel = {{"A", 0}, {"Y", 0}, {"B", 1}};
  apart.routes[0]["Q"] = {0, 4, 6};
  apart.routes[0]["A"] = {1, 3, 9};
  apart.routes[0]["Y"] = {2, 2, 9};
  apart.routes[1]["Q"] = {2, 4, 6};
  apart.routes[1]["B"] = {0, 5, 9};
  apart.crossings["Q"] = 4;
  apart.metal2_stubs = {{"XN3", 1}};
  clean = refusal(cell, g, apart);
  if (!clean.empty()) std::cerr << clean << "\n";
  EXPECT(clean.empty());

  Solution near = apart;
  near.crossings["Q"] = 3;
  near.routes[0]["Q"].left = 3;
  near.routes[1]["Q"].left = 3;
  EXPECT(refusal(cell, g, near).find("Metal2 space under 210") != std::string::npos);
}

// Mirrored XN1 and XP1 put N's drains on column 0 and M's contacts on the
// supply column 2. Mirrored XN2 has M's drain on column 4 with N's contact
// jogged onto it, and XNC shares VSS on 6 with N's contact on its gate at 7.
// M's wire runs over columns 2 to 4 and N's over 0 to 7.
//
// N on track 2 jogs down to track 0, and M takes track 1 between them. M's
// n0 stub on column 4 passes track 0. With the jog on column 6, stub_gap
// from the stub, N's track 0 piece starts 510 - 160 = 350 from the stub and
// the jog stands 350 from M's wire end, so it routes, with M's stub on
// Metal1 or Metal2. With the jog on column 5 both gaps are 95 and it is
// refused. A Metal2 stub does not help there, since M's Via1 pad and wire
// end on track 1 would stand 30 and 95 from the jog.
//
// N on track 1 jogs down to track 0 on column 5, and M takes track 2. M's
// stub on column 4 then passes both of N's tracks, and N's track 1 piece
// covers it. On Metal1 that is refused, and on Metal2 the stub passes no
// track and routes.
void dogleg_stub() {
  Geometry g = geometry();
  Cell cell = load("dogleg_stub");
  EXPECT(g.stub_gap == 2);
  auto placed = [](Encoder& e) {
    e.add(e.start("XN1") == 0 && e.flip("XN1") && e.contact("XN1") == 2);
    e.add(e.start("XP1") == 0 && e.flip("XP1") && e.contact("XP1") == 2);
    e.add(e.start("XN2") == 4 && e.flip("XN2") && e.contact("XN2") == 4);
    e.add(e.start("XNC") == 6 && e.contact("XNC") == 7);
  };
  auto route = [&](int n_track, int dogleg, int m_track, bool metal2) {
    return [=](Encoder& e) {
      placed(e);
      e.add(e.track("N", 0) == n_track && e.track_after("N", 0) == 0 && e.dogleg("N", 0) == dogleg);
      e.add(e.track("M", 0) == m_track && e.track_after("M", 0) == m_track && stub_on(e, "XN2", 1, metal2));
    };
  };
  EXPECT(solve(cell, g, 6, route(2, 6, 1, false)) == Result::sat);
  EXPECT(solve(cell, g, 6, route(2, 5, 1, false)) == Result::unsat);
  EXPECT(solve(cell, g, 6, route(2, 6, 1, true)) == Result::sat);
  EXPECT(solve(cell, g, 6, route(2, 5, 1, true)) == Result::unsat);
  EXPECT(solve(cell, g, 6, route(1, 5, 2, false)) == Result::unsat);
  EXPECT(solve(cell, g, 6, route(1, 5, 2, true)) == Result::sat);

  // the same layouts made by hand
  Solution between;
  between.sites = 6;
  between.start = {{"XN1", 0}, {"XP1", 0}, {"XN2", 4}, {"XNC", 6}};
  between.mirror = {{"XN1", true}, {"XP1", true}, {"XN2", true}, {"XNC", false}};
  between.contact = {{"XN1", 2}, {"XP1", 2}, {"XN2", 4}, {"XNC", 7}};
  between.routes[0]["N"] = {2, 0, 7, 6, 0};
  between.routes[0]["M"] = {1, 2, 4};
  std::string clean = refusal(cell, g, between);
  if (!clean.empty()) std::cerr << clean << "\n";
  EXPECT(clean.empty());

  Solution close = between;
  close.routes[0]["N"].dogleg = 5;
  EXPECT(refusal(cell, g, close).find("Metal1 space under 180") != std::string::npos);

  Solution over = between;
  over.routes[0]["M"].right = 7;  // M's wire on track 1 across the jog
  EXPECT(refusal(cell, g, over).find("N dogleg at column 6 crosses M") != std::string::npos);

  Solution across = between;
  across.routes[0]["N"] = {1, 0, 7, 5, 0};
  across.routes[0]["M"] = {2, 2, 4};
  across.metal2_stubs = {{"XN2", 1}};
  clean = refusal(cell, g, across);
  if (!clean.empty()) std::cerr << clean << "\n";
  EXPECT(clean.empty());

  across.metal2_stubs.clear();
  EXPECT(refusal(cell, g, across).find("M stub at column 4 crosses N") != std::string::npos);
}


// The search on the ring of three inverters. The relaxation refutes 5 sites
// (the band needs columns 0 to 8), the Metal1 tier refutes 6, and a band
// order or the full problem routes it there, so the width is 6 with the proof
// below from the relaxation. Proving that no model blocks fewer than three
// router tracks takes about 24 million rlimit, more than the engine's default
// of 20 million. Every report line starts with a key that the study's table
// knows.
void search_report() {
  Geometry g = geometry();
  Cell cell = load("three_net_cycle");
  SearchOptions options;
  options.rlimit = 100000000;
  options.guided = 4;
  options.sites_above = 4;
  std::ostringstream report;
  Solution s = search_width(cell, g, options, report);
  std::string text = report.str();
  std::cerr << text;
  EXPECT(s.sites == 6);
  EXPECT(text.find("relaxation sites 5 result unsat") != std::string::npos);
  EXPECT(text.find("metal1 sites 6 result unsat") != std::string::npos);
  EXPECT(text.find("width_sites 6\nproof_below unsat relaxation\n") != std::string::npos);
  EXPECT(text.find("blocked_tracks 3 least\n") != std::string::npos);
  check_solution(cell, g, s);
  EXPECT(lemma_violations(cell, g, s).empty());
  std::set<std::string> keys = {"relaxation", "metal1", "guided", "sites", "width_sites", "proof_below", "minimise",
                                "blocked_tracks"};
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);) EXPECT(keys.count(line.substr(0, line.find(' '))));
}


// Whether the drawn shapes hold a tied gate's stub: Metal1 of its supply on
// the contact's column, 160 wide, from the Activ's channel edge to the far
// side of the contact's pad on its track.
bool tie_drawn(const Cell& cell, const Geometry& g, const Solution& s, const Device& d) {
  auto& band = g.bands.at(d.band);
  int x = g.x(s.contact.at(d.name));
  int y = g.track_y[band.channel][s.routes[band.channel].at(gate_route(d)).track];
  int edge = band.top_aligned ? band.rail_edge - d.finger_width : band.rail_edge + d.finger_width;
  int far = band.side == Side::lower ? y + g.m1_width / 2 : y - g.m1_width / 2;
  for (auto& shape : cell_shapes(cell, g, s))
    if (shape.layer == "Metal1" && shape.net == d.gate && shape.box[0] == x - 80 && shape.box[2] == x + 80 &&
        shape.box[1] == std::min(edge, far) && shape.box[3] == std::max(edge, far))
      return true;
  return false;
}

// A tied gate in each kind of band: the inverter with an NMOS leaker gated
// by VSS (five fingers of 630 nm, one end column on VSS) and a PMOS leaker
// gated by VDD, in the lower row and in the upper one, and an island PMOS
// gated by VDDL. Each is searched as the build does, passes the model check
// and the lemmas, and draws its tie on a supply column of its own.
void tie_bands() {
  Geometry g = geometry();
  std::vector<std::pair<std::string, std::string>> cases = {
      {"tie_leakers", "tie_leakers"}, {"tie_leakers", "tie_leakers_upper"}, {"tie_vddl", "tie_vddl"}};
  std::set<std::string> bands;
  for (auto& [spice, floor] : cases) {
    Cell cell = read_spice(case_path(spice + ".spice"));
    read_floorplan(case_path(floor + ".floor"), cell);
    check_devices(cell, g);
    std::ostringstream report;
    Solution s = search_width(cell, g, SearchOptions{}, report);
    std::string clean = refusal(cell, g, s);
    if (!clean.empty()) std::cerr << floor << ": " << clean << "\n";
    EXPECT(clean.empty());
    EXPECT(lemma_violations(cell, g, s).empty());
    for (auto& d : cell.devices) {
      if (!is_power(d.gate)) continue;
      bands.insert(d.band);
      bool tied = tie_drawn(cell, g, s, d);
      if (!tied) std::cerr << floor << ": no tie drawn for " << d.name << "\n";
      EXPECT(tied);
    }
  }
  EXPECT((bands == std::set<std::string>{"n0", "p0", "n1", "p1", "vddl"}));
}

// The pulldown XMN beside the leaker XML, whose gate is on VSS. XML on
// columns 0 to 2 unflipped (VSS on 0, gate on 1, X on 2) takes its contact
// on column 0 and its tie on track 2, so the tie's stub passes tracks 0 and
// 1 on column 0. XMN flipped on columns 2 to 4 shares X. A on track 1 may
// start stub_gap = 2 columns from the stub and not one: from column 2 its
// segment (x = 840 - 80) stands 760 - 410 = 350 from the stub, from column
// 1 only 95. The model check refuses the layout with A moved to column 1 by
// its spacing, and with A moved onto column 0 as a crossing.
void tie_stub_gap() {
  Geometry g = geometry();
  Cell cell = load("tie_stub");
  EXPECT(g.stub_gap == 2 && g.x(0) == 330 && g.x(1) == 585);
  auto placed = [](int a_left) {
    return [a_left](Encoder& e) {
      e.add(e.start("XML") == 0 && !e.flip("XML") && e.contact("XML") == 0 && e.track("tie XML", 0) == 2);
      e.add(e.start("XMN") == 2 && e.flip("XMN") && e.track("X", 0) == 0 && e.track("A", 0) == 1);
      e.add(e.left("A", 0) == a_left);
    };
  };
  Encoder at(cell, g, 4, 1, 20000000);
  placed(2)(at);
  EXPECT(at.check() == Result::sat);
  EXPECT(solve(cell, g, 4, placed(1)) == Result::unsat);
  if (failures) return;

  Solution s = at.solution();
  std::string clean = refusal(cell, g, s);
  if (!clean.empty()) std::cerr << clean << "\n";
  EXPECT(clean.empty());
  EXPECT(tie_drawn(cell, g, s, cell.devices[1]));
  Solution near = s;
  near.routes[0]["A"].left = 1;
  std::string refused = refusal(cell, g, near);
  std::cerr << "A from column 1: " << refused << "\n";
  EXPECT(refused == "model check failed: 1 shape faults, first: Metal1 space under 180 nm: Metal1 VSS (0.25, 0.98) - "
                    "(0.41, 2.255) and Metal1 A (0.505, 1.705) - (1.685, 1.865)");
  Solution across = s;
  across.routes[0]["A"].left = 0;
  EXPECT(refusal(cell, g, across) == "model check failed: tie XML stub at column 0 crosses A");
}

// A tied contact sits on a supply column of its own device. XMD has every
// terminal on VSS, so its gate columns 1 and 3 lie between VSS columns and
// only this rule keeps the contact off them. XML, placed as in
// tie_stub_gap, may take column 0 (VSS) but neither its gate column 1 nor
// column 2 on X. The model check refuses the contact moved onto X's column
// by name, and the shapes drawn there short the tie's VSS to X.
void tie_contact_column() {
  Geometry g = geometry();
  Cell dummy = load("tie_dummy");
  for (int column = 0; column <= 4; ++column) {
    Result r = solve(dummy, g, 4, [column](Encoder& e) { e.add(e.start("XMD") == 0 && e.contact("XMD") == column); });
    if (r != (column % 2 ? Result::unsat : Result::sat))
      std::cerr << "XMD's contact on column " << column << ": " << result_name(r) << "\n";
    EXPECT(r == (column % 2 ? Result::unsat : Result::sat));
  }

  Cell cell = load("tie_stub");
  auto placed = [](int contact) {
    return [contact](Encoder& e) { e.add(e.start("XML") == 0 && !e.flip("XML") && e.contact("XML") == contact); };
  };
  Encoder on_supply(cell, g, 4, 1, 20000000);
  placed(0)(on_supply);
  EXPECT(on_supply.check() == Result::sat);
  EXPECT(solve(cell, g, 4, placed(1)) == Result::unsat);
  EXPECT(solve(cell, g, 4, placed(2)) == Result::unsat);
  if (failures) return;

  Solution s = on_supply.solution();
  EXPECT(refusal(cell, g, s).empty());
  Solution moved = s;
  moved.contact["XML"] = 2;
  moved.routes[0]["tie XML"].left = moved.routes[0]["tie XML"].right = 2;
  std::string refused = refusal(cell, g, moved);
  std::cerr << refused << "\n";
  EXPECT(refused == "model check failed: XML has its gate tied to VSS, but its contact on column 2 is on no VSS "
                    "column of XML");
  auto faults = check_shapes(cell_shapes(cell, g, moved), g);
  EXPECT(has(faults, "short: Metal1 VSS") || has(faults, "short: Metal1 X"));

  // A tie's wire is its contact's column, and a longer one is refused.
  EXPECT(solve(cell, g, 4, [](Encoder& e) { e.add(e.left("tie XML", 0) < e.right("tie XML", 0)); }) == Result::unsat);
  Solution longer = s;
  longer.routes[0]["tie XML"].right = 1;
  EXPECT(refusal(cell, g, longer).find("tie XML has a wire beyond its contact's column 0") != std::string::npos);
}
}  // namespace

int main(int argc, char** argv) {
  if (argc != 6) {
    std::cerr << "usage: engine_tests TEST CASES DECK FOOTPRINTS FRAME\n";
    return 2;
  }
  cases = argv[2];
  deck = argv[3];
  footprints = argv[4];
  frame = argv[5];
  std::map<std::string, std::function<void()>> tests = {
      {"strip_lemma", strip_lemma},   {"least_width", least_width}, {"crossing_stub", crossing_stub},
      {"finger_limit", finger_limit}, {"bound_order", bound_order},   {"pin_sides", pin_sides},
      {"model_check", model_check}, {"contact_spacing", contact_spacing}, {"jog_same_net", jog_same_net},
      {"long_mixed", long_mixed},   {"long_end", long_end},       {"stack_width", stack_width},
      {"supply_case", supply_case}, {"shape_rules", shape_rules}, {"crossing_pin", crossing_pin},
      {"strap_keepout", strap_keepout}, {"strap_crossing", strap_crossing}, {"island_strap", island_strap},
      {"strap_overlap", strap_overlap}, {"landing_keepout", landing_keepout},
      {"json_names", json_names}, {"frame_shapes", frame_shapes}, {"density_lemma", density_lemma},
      {"strip_lemma_bound", strip_lemma_bound}, {"three_net_cycle", three_net_cycle},
      {"metal2_stub_keepouts", metal2_stub_keepouts}, {"dogleg_stub", dogleg_stub},
      {"search_report", search_report}, {"tie_bands", tie_bands}, {"tie_stub_gap", tie_stub_gap},
      {"tie_contact_column", tie_contact_column}};
  auto it = tests.find(argv[1]);
  if (it == tests.end()) {
    std::cerr << "no test " << argv[1] << "\n";
    return 2;
  }
  try {
    it->second();
  } catch (const std::exception& e) {
    std::cerr << "error: " << e.what() << "\n";
    return 1;
  }
  return failures ? 1 : 0;
}
