// The placer reads a cell's devices, its floorplan, the kit's rule values and
// the measured PCell footprints, and lays the devices out on the column grid
// of doc/layout_model.md. Placement and channel routing are one z3 problem for
// each width, searched upward from a lower bound.
#pragma once

#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include <z3++.h>

namespace daxlate {

struct InputError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Device {
  std::string name;
  char kind = 'n';  // 'n' or 'p'
  std::string model;
  std::string drain, gate, source, bulk;
  int total_width = 0;  // nm, over all fingers
  int length = 0;       // nm
  int fingers = 1;
  int finger_width = 0;  // nm
  std::string band;
  int line = 0;
};

struct Cell {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  std::map<std::string, std::string> pin_sides;
};

struct Rules {
  std::map<std::string, double> microns;
  std::map<std::string, std::string> garbled;  // rules whose value is no number, as written
  std::string source;
  // A rule in nm or nm^2. Widths, spaces and areas must be above zero, and an
  // enclosure (least 0) may be zero. A missing, garbled, non-whole or smaller
  // value stops the engine with the rule's name.
  int nm(const std::string& name, int least = 1) const;
  long long square_nm(const std::string& name) const;
};

struct Footprint {
  std::string pcell;
  int total_width = 0, length = 0, fingers = 0;
  int activ[4] = {0, 0, 0, 0};
  std::vector<std::pair<int, int>> gates;
  std::vector<std::pair<int, int>> diffusion_columns;
  int poly_y[2] = {0, 0};
  std::vector<std::pair<int, int>> metal1_columns;
  int metal1_y[2] = {0, 0};
  std::vector<std::pair<int, int>> contact_rows;
};

struct Frame {
  int site_width = 0, cell_height = 0, rail_width = 0;
  int vdd_rail_y = 0;
  std::vector<int> vss_rails_y;
  int neighbour_nwell_reach = 0;
  int vdd_nwell_y[2] = {0, 0};
  int psd_device_y0[2] = {0, 0};
  int psd_device_y1[2] = {0, 0};
  int psd_tie_y0[2] = {0, 0};
  int psd_tie_y1[2] = {0, 0};
  int vddl_pin_x = 0, vddl_pin_width = 0;
  int vddl_pin_y[2] = {0, 0};
  int tracks_per_channel = 0;
  int pmos_finger_max = 0;
};

// Inputs, each of which names the offending line or rule on error.
Cell read_spice(const std::string& path);
void read_floorplan(const std::string& path, Cell& cell);
Rules read_rules(const std::string& path);
std::vector<Footprint> read_footprints(const std::string& path);
Frame read_frame(const std::string& path);

enum class Side { lower, upper };

struct BandInfo {
  std::string name;
  char kind;       // device kind allowed
  int channel;     // channel the band faces
  Side side;       // which side of that channel
  int rail_edge;   // y of the Activ edge on the rail side
  int rail_y;      // rail centre that power columns run to
  bool top_aligned;  // Activ hangs down from rail_edge
  std::string power;  // the rail net of the band, "" for vddl
  int finger_max;
};

// Everything the engine derives from rules, frame and footprints.
struct Geometry {
  int half_pitch = 0;       // H
  int edge_margin = 0;      // half of Act_b, kept at both cell edges
  int origin = 0;           // X0, centre of column 0
  int diffusion_half = 0;   // column centre to Activ edge
  int gate_edge = 0;        // column centre to the next gate's edge
  int gate_length = 0;      // the least L, Gat_a
  int track_pitch = 0;
  int track_margin = 0;
  int tracks = 0;
  int nmos_finger_max = 0, pmos_finger_max = 0;
  std::vector<int> track_y[2];
  std::map<std::string, BandInfo> bands;
  int pin_column = 0;       // column under the VDDL pin
  int island_start = 0;     // first column of the vddl band
  int island_gap = 0;       // columns from island end to the first VDD PMOS column
  int metal2_keepout = 0;   // columns either side of the pin column closed to Metal2
  int site_width = 0, cell_height = 0;

  // Least column and track distances, each worked out from the rules below so
  // that the encoder never types a spacing.
  int segment_gap = 0;    // between two nets' segment ends on one track
  int stub_gap = 0;       // from a stub to another net's segment end on a track it passes
  int contact_gap = 0;    // between two gate contacts of one net on one track, unless equal
  int poly_gap = 0;       // between two gate spans of different nets, or of one net that do not meet
  int poly_tracks = 0;    // between the tracks of two gate spans that come closer than poly_gap
  int stub_tracks = 0;    // between the tracks of two stubs of one column from facing bands
  int metal2_gap = 0;     // between two Metal2 columns
  int area_columns = 0;   // least span of a segment with no stub, for M1_d
  int landing_pad[2] = {0, 0};  // half size in x and y of the router's Metal2 pad on a landing spot
  int strap_gap = 0;      // between the facing ends of two straps in one band
  int strap_crossing = 0; // from a strap's end column to a Metal2 crossing
  int strap_keepout = 0;  // columns either side of the pin column closed to a strap's end
  int metal2_tracks = 0;  // between the tracks of two Metal2 ends that face each other in a channel
  int blocking_reach = 0; // from a Metal2 vertical's centre to the centre of a router track that it blocks
  int stub_pad[2] = {0, 0};  // half sizes in x and y of a Metal2 stub's Metal1 pad at its diffusion column

  // shapes
  int m1_width = 0, m1_space = 0;
  long long m1_min_area = 0;  // nm^2
  int cont = 0, cont_space = 0, cont_poly_enclosure = 0, cont_m1_endcap = 0, cont_poly_to_activ = 0;
  int poly_width = 0, poly_space = 0, poly_to_activ = 0;
  int activ_space = 0;
  long long activ_min_area = 0;
  int via = 0, via_space = 0, via_m1_enclosure = 0, via_m1_endcap = 0, via_m2_enclosure = 0, via_m2_endcap = 0;
  int m2_width = 0, m2_space = 0;
  long long m2_min_area = 0;
  int tie_y[2] = {0, 0};
  int tie_pad = 0;          // side of the island tie's Metal1 pad
  int tie_activ = 0;        // side of its Activ
  int neighbour_reach = 0;  // a neighbour's NWell inside our edge
  int nwell_enclose_p = 0, nwell_enclose_tie = 0, nwell_gap = 0, psd_enclose = 0;
  int vddl_pad_height = 0;
  int vdd_nwell_y0 = 0, psd_device_y[2] = {0, 0};
  int pin_spot = 0;  // half width of a Via1 landing spot
  int rail_width = 0, vdd_rail_y = 0;
  std::vector<int> vss_rails_y;
  int vddl_pin_x = 0, vddl_pin_width = 0, vddl_pin_y[2] = {0, 0};
  std::vector<Footprint> footprints;

  const Footprint* footprint(const Device& d) const;
  // Grid steps k of a device, L = Gat_a + 2 H k, or -1 off the grid.
  int steps(const Device& d) const;
  // Columns from one diffusion column of a device to the next.
  int finger_columns(const Device& d) const { return 2 * (steps(d) + 1); }
  int device_columns(const Device& d) const { return d.fingers * finger_columns(d); }
  int x(int column) const { return origin + column * half_pitch; }
  int last_column(int sites) const;
  // A Metal2 vertical on this column blocks the router's Metal2 track at
  // x = site_width k for a wire of the least width.
  bool blocks_track(int column, int k) const { return std::abs(x(column) - site_width * k) < blocking_reach; }
  int pad_half() const { return cont / 2 + cont_poly_enclosure; }
  // Metal2 of a strap reaches this far past its end vias.
  int strap_reach() const { return via / 2 + via_m2_endcap; }
};

Geometry derive_geometry(const Rules& rules, const Frame& frame,
                         const std::vector<Footprint>& footprints);

// Checks that every device fits its band, the grid and the measured
// footprints, and that every net can be drawn; throws InputError naming the
// device and its line.
void check_devices(const Cell& cell, const Geometry& geometry);

// Strip-count lemma: least number of diffusion strips in a band.
int least_strips(const std::vector<const Device*>& band);
int least_strips_brute_force(const std::vector<const Device*>& band);

// Columns a band needs at least, from its start column.
int band_columns(const std::vector<const Device*>& band, const Geometry& geometry);
int lower_bound_sites(const Cell& cell, const Geometry& geometry);

// A net whose only terminals are two diffusion ends of neighbouring devices
// in one band. The devices must share that column, and the net gets no stub,
// no contact and no track.
struct StackNet {
  std::string net;
  std::string devices[2];
  int terminals[2];  // diffusion index 0 .. fingers of each device
};
std::vector<StackNet> stack_nets(const Cell& cell);

// A net with no gate and no port whose diffusion terminals all lie in one band
// and that is not a stack net, such as the node between a multi-finger mirror
// and its pull-up. Its columns are joined by a Metal2 strap over the band, on
// a Via1 at the rail-side end of each column, and it takes no track.
struct StrapNet {
  std::string net;
  std::string band;
  std::vector<std::pair<std::string, int>> terminals;  // device and diffusion index
};
std::vector<StrapNet> strap_nets(const Cell& cell);

// A net's wire in one channel. Without a dogleg it is one segment on track
// from left to right. With one, it runs on track from left to the dogleg
// column, where a Metal1 jog takes it to track_after, and on to right.
struct NetRoute {
  int track = 0, left = 0, right = 0;
  int dogleg = -1, track_after = -1;
  int track_at(int column) const { return dogleg >= 0 && column > dogleg ? track_after : track; }
};

struct Solution {
  int sites = 0;
  std::map<std::string, int> start;   // device -> start column
  std::map<std::string, bool> mirror;
  std::map<std::string, NetRoute> routes[2];  // per channel
  std::map<std::string, int> crossings;       // net -> Metal2 column
  std::map<std::string, int> pin_channel;     // pin net -> channel of its pin
  std::map<std::string, int> contact;  // device -> column of its one gate contact
  std::set<std::pair<std::string, int>> metal2_stubs;  // (device, diffusion index) reaching its track on Metal2
};

// Router tracks on Metal2 (x = site_width k) that the cell's Metal2 stubs
// come too close to for a wire of the least width.
int blocked_tracks(const Cell& cell, const Geometry& geometry, const Solution& s);

enum class Result { sat, unsat, unknown };
const char* result_name(Result r);

// The full problem places and routes. The relaxation keeps the placement and
// only the span of each net's pins in each channel, with the lemmas, so that
// an unsat relaxation proves the full problem unsat at that width. The Metal1
// mode is the full problem without Metal2 stubs and doglegs, built without
// their variables, whose models are models of the full problem.
enum class Mode { full, relaxation, metal1 };

class Encoder {
 public:
  Encoder(const Cell& cell, const Geometry& geometry, int sites, unsigned seed,
          unsigned rlimit, Mode mode = Mode::full);
  // A model without doglegs is a model of the full problem, and is found
  // faster where one exists. Only the full tier refutes a width.
  enum class Tier { full, straight };
  Result check(Tier tier = Tier::full);
  // A check at a narrower width than the encoder's, by an assumption on its
  // last column, so that one solver and what it learns serve every width.
  Result check_sites(int sites);
  unsigned long long rlimit_used() const { return rlimit_used_; }
  Solution solution() const;
  // Lemma groups in the last unsat core, by name.
  std::vector<std::string> core() const { return core_; }
  std::vector<std::string> lemma_groups() const;
  // Leave a lemma group out of the next checks, for the tests of each lemma.
  void drop_lemma(const std::string& group);

  // The order and flips of each band's devices in the last model, of either
  // mode. The search takes it from a relaxation's model, routes the full
  // problem with that order held, and refuses the order in the relaxation
  // when it does not route.
  struct Order {
    std::vector<std::string> devices;  // by band, left to right
    std::map<std::string, bool> mirror;
  };
  Order order() const;
  Result check_order(const Order& order, Tier tier = Tier::full);
  void exclude(const Order& order);

  // Neighbours of a band that share a diffusion column, for the strip lemma's tests.
  z3::expr shared(const std::string& band) const;

  // At most n Metal2 router tracks blocked by stubs, for the objective.
  z3::expr blocked_at_most(int n) const;

  // Handles on the variables, for tests that pin a choice down.
  z3::expr start(const std::string& device) const;
  z3::expr flip(const std::string& device) const;
  z3::expr track(const std::string& net, int channel) const;
  z3::expr track_after(const std::string& net, int channel) const;
  z3::expr dogleg(const std::string& net, int channel) const;
  z3::expr left(const std::string& net, int channel) const;
  z3::expr right(const std::string& net, int channel) const;
  z3::expr metal2(const std::string& device, int terminal) const;
  z3::expr pin_spot(const std::string& port) const { return pin_spot_.at(port); }
  z3::expr contact(const std::string& device) const { return contacts_.at(device); }
  z3::expr diffusion_column(const std::string& device, int terminal) const;
  z3::expr crossing(const std::string& net) const { return crossing_.at(net); }
  void add(const z3::expr& constraint) { solver_.add(constraint); }
  bool routes(const std::string& net, int channel) const;
  bool doglegs(const std::string& net, int channel) const;

  struct Pin {
    std::string net;
    int channel;
    Side side;
    bool gate;
    z3::expr column;   // a diffusion column, or the gate's contact
    std::string device;
    int terminal;      // diffusion index, or -1 for the gate and a tie's stub
    z3::expr metal2;   // a diffusion stub on Metal2, false for gates and ties
  };

  // One straight piece of a net's wire on a track.
  struct Piece {
    z3::expr track, left, right;
  };

 private:
  void encode_band(const std::string& band, const std::vector<const Device*>& devices);
  void encode_stacks();
  void encode_straps();
  void collect_pins();
  void encode_spans();
  void encode_routing();
  void encode_metal2();
  void encode_landing();
  void encode_poly(int channel);
  void encode_lemmas();
  z3::expr column_of(const Device& d, int terminal) const;
  z3::expr track_at(const std::string& net, int channel, const z3::expr& column) const;
  std::vector<Piece> pieces(const std::string& net, int channel) const;
  z3::expr lemma_literal(const std::string& group);

  const Cell& cell_;
  const Geometry& geometry_;
  int sites_;
  int last_column_;
  Mode mode_;
  z3::context context_;
  z3::solver solver_;
  std::map<std::string, z3::expr> starts_, flips_;
  std::map<std::string, z3::expr> tracks_[2], lefts_[2], rights_[2];
  std::map<std::string, z3::expr> tracks_after_[2], doglegs_[2];
  std::set<std::string> nets_[2], diffusion_in_[2];
  std::map<std::string, z3::expr> crossing_;
  std::map<std::string, z3::expr> pin_channel_;
  std::map<std::string, z3::expr> pin_spot_;
  std::map<std::string, z3::expr> contacts_;
  std::map<std::string, z3::expr> metal2_;  // (device#terminal) -> Metal2 stub
  std::vector<Pin> pins_;
  std::set<std::string> stacked_;  // (device, terminal) keys of stack columns
  std::set<std::string> strapped_;  // (device, terminal) keys of strap columns
  struct Strap {
    std::string net, band;
    z3::expr left, right;
  };
  std::vector<Strap> straps_;
  z3::expr vddl_strap_end_{context_};
  std::vector<z3::expr> blocked_;  // one flag for each router track
  z3::expr straight_{context_};
  z3::expr limit_{context_};  // the last usable column
  std::map<int, z3::expr> width_literals_;
  std::vector<z3::expr> extra_assumptions_;
  std::map<std::string, const Device*> device_by_name_;
  std::map<std::string, std::vector<const Device*>> bands_;
  std::map<std::string, z3::expr> band_end_;
  std::map<std::string, std::vector<z3::expr>> shares_;  // band -> share flags
  std::vector<std::pair<std::string, z3::expr>> lemmas_;  // group and its literal
  std::set<std::string> dropped_;
  std::vector<std::string> core_;
  unsigned long long rlimit_used_ = 0, rlimit_total_ = 0;
  std::optional<z3::model> model_;
};

// Lemmas evaluated on a finished model: one line for each lemma group that
// the model breaks, empty when it keeps them all.
std::vector<std::string> lemma_violations(const Cell& cell, const Geometry& geometry, const Solution& s);

// Least number of tracks that the nets of a channel need at a window of
// segment_gap columns starting at each column, from their pins' spans.
std::map<int, int> channel_density(const Cell& cell, const Geometry& geometry, const Solution& s, int channel);

// A rectangle that the engine draws or that a PCell brings, with its net and
// the device it belongs to ("" for wires).
struct Shape {
  std::string layer, net, device;
  int box[4];
  bool wire = true;  // drawn by the engine, so written to the placement file
};

// Every shape of the placed cell: the engine's wires and the PCells' Activ,
// GatPoly, Cont and Metal1, with the contacts and Metal1 of stack columns
// left out, and the rails and VDDL pin of the frame.
std::vector<Shape> cell_shapes(const Cell& cell, const Geometry& geometry, const Solution& s);

// Width, spacing, enclosure-free separation and area rules on drawn shapes.
// Returns one line for each violation, empty when clean.
std::vector<std::string> check_shapes(const std::vector<Shape>& shapes, const Geometry& geometry);

// Model checks after solving: devices on the grid, vertical constraints
// acyclic and every net in one piece (Boost Graph), then the drawn shapes
// through check_shapes. Throws std::runtime_error on failure.
void check_solution(const Cell& cell, const Geometry& geometry, const Solution& s);

std::string placement_json(const Cell& cell, const Geometry& geometry, const Solution& s);

// A JSON string literal, quotes included, with '"', '\\' and control
// characters escaped. Other bytes pass through unchanged.
std::string json_string(const std::string& text);

bool is_power(const std::string& net);

// The net that a device's gate is routed on. A gate tied to its band's
// supply is routed as a net of its own, "tie DEVICE", which no SPICE name can
// be, since a name holds no blank. Its wire is the contact's pad on one track,
// and its Metal1 stub joins the contact to a supply column of the device.
std::string gate_route(const Device& d);
bool is_tie(const std::string& net);

struct SearchOptions {
  unsigned seed = 1;
  unsigned rlimit = 20000000;
  int sites_above = 40;
  int fixed_sites = 0;     // solve at this width only, without the proof below
  int blocked_limit = -1;  // with fixed_sites, at most this many blocked router tracks
  int guided = 0;          // band orders from the relaxation to route at each width
};

// The width search. From the lower bound, the relaxation finds the least
// width that it cannot refute, and the full problem searches upward from
// there. At the width found, the blocked router tracks are minimised. Every
// check writes a line to the report, and any unknown result throws.
Solution search_width(const Cell& cell, const Geometry& geometry, const SearchOptions& options, std::ostream& report);

}  // namespace daxlate
