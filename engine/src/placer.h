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
  std::string source;
  int nm(const std::string& name) const;
};

struct Footprint {
  std::string pcell;
  int total_width = 0, length = 0, fingers = 0;
  int activ[4] = {0, 0, 0, 0};
  std::vector<std::pair<int, int>> gates;
  std::vector<std::pair<int, int>> diffusion_columns;
  int poly_y[2] = {0, 0};
};

struct Frame {
  int site_width = 0, cell_height = 0, rail_width = 0;
  int vdd_rail_y = 0;
  int neighbour_nwell_reach = 0;
  int vdd_nwell_y[2] = {0, 0};
  int psd_device_y0[2] = {0, 0};
  int psd_device_y1[2] = {0, 0};
  int psd_tie_y0[2] = {0, 0};
  int psd_tie_y1[2] = {0, 0};
  int vddl_pin_x = 0, vddl_pin_width = 0;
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
  int poly_extension = 0;
  int gate_length = 0;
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
  // shapes
  int m1_width = 0, m1_space = 0, m1_min_area = 0;  // area in nm^2 / 1000
  int cont = 0, cont_poly_enclosure = 0, cont_m1_endcap = 0;
  int via = 0, via_m1_enclosure = 0, via_m1_endcap = 0, via_m2_enclosure = 0, via_m2_endcap = 0;
  int m2_width = 0;
  int tie_y[2] = {0, 0};
  int tie_pad = 0;          // side of the island tie's Metal1 pad
  int tie_activ = 0;        // side of its Activ
  int neighbour_reach = 0;  // a neighbour's NWell inside our edge
  int nwell_enclose_p = 0, nwell_enclose_tie = 0, nwell_gap = 0, psd_enclose = 0;
  int vddl_pad_height = 0;
  int vdd_nwell_y0 = 0, psd_device_y[2] = {0, 0};
  int pin_spot = 0;  // half width of a Via1 landing spot
  const Footprint* footprint(const Device& d) const;
  std::vector<Footprint> footprints;

  int x(int column) const { return origin + column * half_pitch; }
  int last_column(int sites) const;
};

Geometry derive_geometry(const Rules& rules, const Frame& frame,
                         const std::vector<Footprint>& footprints);

// Checks that every device fits its band and the grid; throws InputError.
void check_devices(const Cell& cell, const Geometry& geometry);

// Strip-count lemma: least number of diffusion strips in a band.
int least_strips(const std::vector<const Device*>& band);
int least_strips_brute_force(const std::vector<const Device*>& band);

// Columns a band needs at least, from its start column.
int band_columns(const std::vector<const Device*>& band);
int lower_bound_sites(const Cell& cell, const Geometry& geometry);

struct NetRoute {
  int track = 0, left = 0, right = 0;
};

struct Solution {
  int sites = 0;
  std::map<std::string, int> start;   // device -> start column
  std::map<std::string, bool> mirror;
  std::map<std::string, NetRoute> routes[2];  // per channel
  std::map<std::string, int> crossings;       // net -> Metal2 column
  std::map<std::string, int> pin_channel;     // pin net -> channel of its pin
  std::map<std::string, int> contact;  // device -> column of its one gate contact
};

enum class Result { sat, unsat, unknown };
const char* result_name(Result r);

class Encoder {
 public:
  Encoder(const Cell& cell, const Geometry& geometry, int sites, unsigned seed,
          unsigned rlimit);
  Result check();
  unsigned long long rlimit_used() const { return rlimit_used_; }
  Solution solution() const;

  // Handles on the variables, for tests that pin a choice down.
  z3::expr start(const std::string& device) const;
  z3::expr flip(const std::string& device) const;
  z3::expr track(const std::string& net, int channel) const;
  z3::expr left(const std::string& net, int channel) const;
  z3::expr right(const std::string& net, int channel) const;
  z3::expr pin_spot(const std::string& port) const { return pin_spot_.at(port); }
  z3::expr contact(const std::string& device) const { return contacts_.at(device); }
  void add(const z3::expr& constraint) { solver_.add(constraint); }
  bool routes(const std::string& net, int channel) const;

  struct Pin {
    std::string net;
    int channel;
    Side side;
    bool gate;
    z3::expr column;   // the terminal's own column
    z3::expr contact;  // where it meets its track
    std::string device;
    int finger;
    bool routed;       // false for the fingers that a poly bar joins to the contact
  };

 private:
  void encode_band(const std::string& band, const std::vector<const Device*>& devices);
  void encode_routing();
  z3::expr column_of(const Device& d, int offset) const;

  const Cell& cell_;
  const Geometry& geometry_;
  int sites_;
  int last_column_;
  z3::context context_;
  z3::solver solver_;
  std::map<std::string, z3::expr> starts_, flips_;
  std::map<std::string, z3::expr> tracks_[2], lefts_[2], rights_[2];
  std::map<std::string, z3::expr> crossing_;
  std::map<std::string, z3::expr> pin_channel_;
  std::map<std::string, z3::expr> pin_spot_;
  std::map<std::string, z3::expr> contacts_;
  std::vector<Pin> pins_;
  std::map<std::string, const Device*> device_by_name_;
  std::map<std::string, z3::expr> band_end_;
  unsigned long long rlimit_used_ = 0;
  std::optional<z3::model> model_;
};

// Model checks after solving, with Boost Graph: vertical constraints acyclic,
// every net in one piece and no two nets touching. Spacing is left to the
// kit's DRC. Throws std::runtime_error on failure.
void check_solution(const Cell& cell, const Geometry& geometry, const Solution& s);

std::string placement_json(const Cell& cell, const Geometry& geometry, const Solution& s);

bool is_power(const std::string& net);

}  // namespace daxlate
