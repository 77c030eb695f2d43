// Short tests of the placer, one per CTest entry. Each is written to fail on a
// wrong engine: the expected numbers are worked out by hand in the comments.
#include <functional>
#include <iostream>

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

// A stub from n0 at X's column may not pass a track on which A's segment
// reaches that column. With A's segment held across X's column, A below X is
// refused, while A above X is routable.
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
  auto above = [&](Encoder& e) {
    across(e);
    e.add(e.track("A", 0) > e.track("X", 0));
  };
  EXPECT(solve(cell, g, sites, below) == Result::unsat);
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

// Hand-made models that the model check must refuse, each beside one that it
// accepts: an open pin, two nets overlapping on a track, and the gate pads of
// two nets in one column less than two tracks apart.
void model_check() {
  Geometry g = geometry();
  Cell pulldown = load("pulldown");
  Solution s;
  s.sites = 4;
  s.start["XMN"] = 0;
  s.mirror["XMN"] = false;        // VSS on 0, gate on 1, X on 2
  s.contact["XMN"] = 1;
  s.pin_channel["A"] = 0;
  s.pin_channel["X"] = 0;
  s.routes[0]["A"] = {1, 0, 1};
  s.routes[0]["X"] = {0, 2, 4};
  EXPECT(refusal(pulldown, g, s).empty());

  Solution open = s;
  open.routes[0]["A"] = {1, 3, 4};  // A's contact on column 1 is off its segment
  EXPECT(refusal(pulldown, g, open).find("misses a pin") != std::string::npos);

  Solution overlap = s;
  overlap.routes[0]["A"] = {0, 0, 2};  // A on X's track, reaching column 2
  EXPECT(refusal(pulldown, g, overlap).find("overlap") != std::string::npos);

  Cell two = load("two_nets");
  Solution v;
  v.sites = 5;
  v.start = {{"XMN", 0}, {"XMP", 4}};
  v.mirror = {{"XMN", false}, {"XMP", true}};  // X on 2 from below, Y on 4 from above
  v.contact = {{"XMN", 0}, {"XMP", 6}};
  v.pin_channel = {{"A", 0}, {"B", 0}, {"X", 0}, {"Y", 0}};
  v.routes[0]["A"] = {2, 0, 0};
  v.routes[0]["X"] = {0, 2, 2};
  v.routes[0]["Y"] = {1, 4, 4};
  v.routes[0]["B"] = {2, 6, 6};
  EXPECT(refusal(two, g, v).empty());

  // gates of A and B in one column, their pads one track apart
  Solution pads = v;
  pads.start = {{"XMN", 2}, {"XMP", 2}};
  pads.mirror = {{"XMN", false}, {"XMP", false}};  // X and Y on 4, gates on 3
  pads.contact = {{"XMN", 3}, {"XMP", 3}};
  pads.routes[0]["X"] = {0, 4, 4};
  pads.routes[0]["A"] = {1, 3, 3};
  pads.routes[0]["B"] = {2, 3, 3};
  pads.routes[0]["Y"] = {2, 4, 4};
  EXPECT(refusal(two, g, pads).find("A and B meet at column 3") != std::string::npos);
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
      {"model_check", model_check}, {"contact_spacing", contact_spacing}};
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
