#include <cmath>
#include <fstream>
#include <sstream>

#include <boost/property_tree/json_parser.hpp>
#include <boost/property_tree/ptree.hpp>

#include "placer.h"

namespace daxlate {

namespace pt = boost::property_tree;

namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::vector<std::string> split(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> words;
  std::string w;
  while (in >> w) words.push_back(w);
  return words;
}

[[noreturn]] void fail(const std::string& path, int line, const std::string& what) {
  throw InputError(path + ":" + std::to_string(line) + ": " + what);
}

// Widths and lengths above 1 mm are taken for a missing unit, such as l=3.
constexpr double max_nm = 1e6;

// SPICE value with an optional scale suffix, returned in nm.
bool spice_nm(const std::string& text, int& nm) {
  static const std::map<std::string, double> scale = {
      {"", 1e9}, {"m", 1e6}, {"u", 1e3}, {"n", 1.0}, {"p", 1e-3}};
  size_t used = 0;
  double value;
  try {
    value = std::stod(text, &used);
  } catch (...) {
    return false;
  }
  std::string suffix = lower(text.substr(used));
  if (suffix.size() > 1 && suffix.back() == 'm' && suffix != "meg") suffix.pop_back();
  auto it = scale.find(suffix);
  if (it == scale.end()) return false;
  double v = value * it->second;
  double r = std::round(v);
  if (std::fabs(v - r) > 1e-6 || r <= 0 || r > max_nm) return false;
  nm = static_cast<int>(r);
  return true;
}

pt::ptree read_json(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path + ": cannot open");
  pt::ptree tree;
  try {
    pt::read_json(in, tree);
  } catch (const pt::json_parser_error& e) {
    throw InputError(path + ":" + std::to_string(e.line()) + ": " + e.message());
  }
  return tree;
}

int json_int(const pt::ptree& tree, const std::string& key, const std::string& path) {
  auto v = tree.get_optional<double>(key);
  if (!v || std::fabs(*v) > 1e9) throw InputError(path + ": missing or garbled number '" + key + "'");
  return static_cast<int>(std::lround(*v));
}

std::vector<int> json_ints(const pt::ptree& tree, const std::string& path, const std::string& what) {
  std::vector<int> out;
  for (auto& item : tree) {
    double v = 0;
    try {
      size_t used = 0;
      v = std::stod(item.second.data(), &used);
      if (used != item.second.data().size()) throw 0;
    } catch (...) {
      throw InputError(path + ": garbled number in " + what);
    }
    if (std::fabs(v) > 1e9) throw InputError(path + ": number out of range in " + what);
    out.push_back(static_cast<int>(std::lround(v)));
  }
  return out;
}

void json_pair(const pt::ptree& tree, const std::string& key, const std::string& path, int out[2]) {
  auto child = tree.get_child_optional(key);
  if (!child) throw InputError(path + ": missing '" + key + "'");
  auto v = json_ints(*child, path, key);
  if (v.size() != 2) throw InputError(path + ": '" + key + "' needs two numbers");
  out[0] = v[0];
  out[1] = v[1];
}

std::vector<std::pair<int, int>> json_pairs(const pt::ptree& tree, const std::string& key, const std::string& path) {
  auto list = tree.get_child_optional(key);
  if (!list) throw InputError(path + ": a footprint has no " + key);
  std::vector<std::pair<int, int>> out;
  for (auto& item : *list) {
    auto v = json_ints(item.second, path, key);
    if (v.size() != 2) throw InputError(path + ": each entry of " + key + " needs two numbers");
    out.emplace_back(v[0], v[1]);
  }
  return out;
}

}  // namespace

Cell read_spice(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path + ": cannot open");

  // join continuation lines, keeping the first line number
  std::vector<std::pair<int, std::string>> lines;
  std::string text;
  int number = 0;
  while (std::getline(in, text)) {
    ++number;
    if (!text.empty() && text[0] == '+') {
      if (lines.empty()) fail(path, number, "continuation with nothing before it");
      lines.back().second += " " + text.substr(1);
    } else {
      lines.emplace_back(number, text);
    }
  }

  // SPICE names are case-blind. Each net keeps the spelling of its port, or
  // of its first use, and the supplies are always VDD, VSS and VDDL.
  std::map<std::string, std::string> spelling;
  for (auto supply : {"VDD", "VSS", "VDDL"}) spelling[lower(supply)] = supply;
  auto net_name = [&](const std::string& name) { return spelling.emplace(lower(name), name).first->second; };

  Cell cell;
  bool inside = false, done = false;
  std::map<std::string, int> device_lines;
  for (auto& [n, line] : lines) {
    auto words = split(line);
    if (words.empty() || words[0][0] == '*') continue;
    std::string head = lower(words[0]);
    if (head == ".subckt") {
      if (done || inside) fail(path, n, "a second .subckt; one cell per file");
      if (words.size() < 2) fail(path, n, ".subckt without a name");
      cell.name = words[1];
      std::set<std::string> seen;
      for (size_t i = 2; i < words.size(); ++i) {
        if (words[i].find('=') != std::string::npos) fail(path, n, "parameters on the .subckt line are not read: " + words[i]);
        if (!seen.insert(lower(words[i])).second) fail(path, n, "port '" + words[i] + "' named twice");
        cell.ports.push_back(net_name(words[i]));
      }
      inside = true;
      continue;
    }
    if (head == ".ends") {
      if (!inside) fail(path, n, ".ends without .subckt");
      inside = false;
      done = true;
      continue;
    }
    if (head[0] == '.') {
      if (inside) fail(path, n, "unsupported control line inside the cell: " + words[0]);
      continue;
    }
    if (!inside) fail(path, n, "device line outside .subckt");
    if (head[0] != 'x') fail(path, n, "only X instances of sg13_lv_nmos or sg13_lv_pmos are placed");

    Device d;
    d.name = words[0];
    d.line = n;
    auto twice = device_lines.emplace(lower(d.name), n);
    if (!twice.second)
      fail(path, n, "device '" + d.name + "' is named on line " + std::to_string(twice.first->second) + " too");
    size_t model_at = 0;
    for (size_t i = 1; i < words.size(); ++i) {
      if (words[i].find('=') != std::string::npos) break;
      model_at = i;
    }
    if (model_at != 5) fail(path, n, "expected four nodes and a model");
    d.model = lower(words[5]);
    if (d.model == "sg13_lv_nmos")
      d.kind = 'n';
    else if (d.model == "sg13_lv_pmos")
      d.kind = 'p';
    else
      fail(path, n, "unknown model '" + words[5] + "'");
    d.drain = net_name(words[1]);
    d.gate = net_name(words[2]);
    d.source = net_name(words[3]);
    d.bulk = net_name(words[4]);

    std::map<std::string, std::string> params;
    for (size_t i = 6; i < words.size(); ++i) {
      auto eq = words[i].find('=');
      if (eq == std::string::npos || eq == 0 || eq + 1 == words[i].size())
        fail(path, n, "garbled parameter '" + words[i] + "'");
      std::string key = lower(words[i].substr(0, eq));
      if (key != "w" && key != "l" && key != "ng" && key != "m")
        fail(path, n, "parameter '" + key + "' is not drawn; a device gives w, l, ng and m only, with ng for fingers");
      if (params.count(key)) fail(path, n, "parameter '" + key + "' given twice");
      params[key] = words[i].substr(eq + 1);
    }
    if (!params.count("w") || !params.count("l")) fail(path, n, "w and l are required");
    if (!spice_nm(params["w"], d.total_width))
      fail(path, n, "garbled w '" + params["w"] + "' (a positive size up to 1 mm in whole nm)");
    if (!spice_nm(params["l"], d.length))
      fail(path, n, "garbled l '" + params["l"] + "' (a positive size up to 1 mm in whole nm)");
    if (params.count("ng")) {
      try {
        size_t used = 0;
        d.fingers = std::stoi(params["ng"], &used);
        if (used != params["ng"].size() || d.fingers < 1 || d.fingers > 1000) throw 0;
      } catch (...) {
        fail(path, n, "garbled ng '" + params["ng"] + "' (a whole number from 1 to 1000)");
      }
    }
    if (params.count("m") && params["m"] != "1") fail(path, n, "m other than 1 is not drawn");
    if (d.total_width % d.fingers) fail(path, n, "w is not a whole number of nm per finger");
    d.finger_width = d.total_width / d.fingers;
    cell.devices.push_back(d);
  }
  if (inside) throw InputError(path + ": .subckt without .ends");
  if (!done) throw InputError(path + ": no .subckt");
  if (cell.devices.empty()) throw InputError(path + ": the cell has no devices");
  return cell;
}

void read_floorplan(const std::string& path, Cell& cell) {
  static const std::set<std::string> bands = {"n0", "p0", "p1", "n1", "vddl"};
  std::ifstream in(path);
  if (!in) throw InputError(path + ": cannot open");
  std::map<std::string, Device*> by_name;
  for (auto& d : cell.devices) by_name[lower(d.name)] = &d;
  std::map<std::string, std::string> ports;
  for (auto& p : cell.ports) ports[lower(p)] = p;

  std::string text;
  int n = 0;
  while (std::getline(in, text)) {
    ++n;
    auto hash = text.find('#');
    if (hash != std::string::npos) text.resize(hash);
    auto words = split(text);
    if (words.empty()) continue;
    if (words[0] == "device" && words.size() == 3) {
      auto it = by_name.find(lower(words[1]));
      if (it == by_name.end()) fail(path, n, "no device '" + words[1] + "' in the schematic");
      if (!bands.count(words[2])) fail(path, n, "unknown band '" + words[2] + "'");
      if (!it->second->band.empty()) fail(path, n, "device '" + words[1] + "' given twice");
      it->second->band = words[2];
    } else if (words[0] == "pin" && words.size() == 3) {
      if (words[2] != "left" && words[2] != "right") fail(path, n, "pin side must be left or right");
      auto port = ports.find(lower(words[1]));
      if (port == ports.end()) fail(path, n, "no port '" + words[1] + "' on the cell");
      if (is_power(port->second)) fail(path, n, port->second + " is a supply; only signal pins have a side");
      if (!cell.pin_sides.emplace(port->second, words[2]).second) fail(path, n, "pin '" + words[1] + "' given twice");
    } else {
      fail(path, n, "expected 'device NAME BAND' or 'pin NAME SIDE'");
    }
  }
  for (auto& d : cell.devices)
    if (d.band.empty()) throw InputError(path + ": device '" + d.name + "' has no band");
}

int Rules::nm(const std::string& name) const {
  auto it = microns.find(name);
  if (it == microns.end()) throw InputError(source + ": rule '" + name + "' is missing");
  return static_cast<int>(std::lround(it->second * 1000.0));
}

long long Rules::square_nm(const std::string& name) const {
  auto it = microns.find(name);
  if (it == microns.end()) throw InputError(source + ": rule '" + name + "' is missing");
  return std::llround(it->second * 1e6);
}

Rules read_rules(const std::string& path) {
  auto tree = read_json(path);
  auto rules = tree.get_child_optional("drc_rules");
  if (!rules) throw InputError(path + ": no drc_rules object");
  Rules out;
  out.source = path;
  for (auto& item : *rules) {
    try {
      size_t used = 0;
      double v = std::stod(item.second.data(), &used);
      if (used == item.second.data().size()) out.microns[item.first] = v;
    } catch (...) {
      // rules without a number, such as 'No value', are never used here
    }
  }
  return out;
}

std::vector<Footprint> read_footprints(const std::string& path) {
  auto tree = read_json(path);
  auto sizes = tree.get_child_optional("sizes");
  if (!sizes) throw InputError(path + ": no sizes list");
  std::vector<Footprint> out;
  for (auto& item : *sizes) {
    auto& t = item.second;
    Footprint f;
    f.pcell = t.get<std::string>("pcell", "");
    if (f.pcell != "nmos" && f.pcell != "pmos") throw InputError(path + ": unknown pcell '" + f.pcell + "'");
    f.total_width = json_int(t, "w_total", path);
    f.length = json_int(t, "l", path);
    f.fingers = json_int(t, "ng", path);
    auto activ_tree = t.get_child_optional("activ");
    if (!activ_tree) throw InputError(path + ": a footprint has no activ");
    auto activ = json_ints(*activ_tree, path, "activ");
    if (activ.size() != 4) throw InputError(path + ": activ needs four numbers");
    std::copy(activ.begin(), activ.end(), f.activ);
    json_pair(t, "poly_y", path, f.poly_y);
    f.gates = json_pairs(t, "gates", path);
    f.diffusion_columns = json_pairs(t, "diffusion_columns", path);
    json_pair(t, "metal1_y", path, f.metal1_y);
    f.metal1_columns = json_pairs(t, "metal1_columns", path);
    f.contact_rows = json_pairs(t, "contacts_y", path);
    if (f.fingers < 1 || f.total_width < 1 || f.length < 1)
      throw InputError(path + ": a footprint of " + f.pcell + " has no fingers, width or length");
    if (static_cast<int>(f.metal1_columns.size()) != f.fingers + 1 || f.contact_rows.empty())
      throw InputError(path + ": footprint of " + f.pcell + " has the wrong number of Metal1 columns or no contact");
    if (static_cast<int>(f.gates.size()) != f.fingers ||
        static_cast<int>(f.diffusion_columns.size()) != f.fingers + 1)
      throw InputError(path + ": footprint of " + f.pcell + " has the wrong number of columns");
    std::sort(f.gates.begin(), f.gates.end());
    std::sort(f.diffusion_columns.begin(), f.diffusion_columns.end());
    std::sort(f.metal1_columns.begin(), f.metal1_columns.end());
    out.push_back(f);
  }
  if (out.empty()) throw InputError(path + ": no footprints");
  return out;
}

Frame read_frame(const std::string& path) {
  auto t = read_json(path);
  Frame f;
  f.site_width = json_int(t, "site_width", path);
  f.cell_height = json_int(t, "cell_height", path);
  f.rail_width = json_int(t, "rail_width", path);
  f.vdd_rail_y = json_int(t, "vdd_rail_y", path);
  f.neighbour_nwell_reach = json_int(t, "neighbour_nwell_reach", path);
  json_pair(t, "vdd_nwell_y", path, f.vdd_nwell_y);
  auto pairs = [&](const std::string& key, int lower[2], int upper[2]) {
    auto list = t.get_child_optional(key);
    if (!list || list->size() != 2) throw InputError(path + ": '" + key + "' needs two pairs");
    auto it = list->begin();
    auto a = json_ints(it->second, path, key);
    auto b = json_ints((++it)->second, path, key);
    if (a.size() != 2 || b.size() != 2) throw InputError(path + ": '" + key + "' needs two pairs");
    lower[0] = a[0], lower[1] = a[1], upper[0] = b[0], upper[1] = b[1];
  };
  pairs("psd_device_y", f.psd_device_y0, f.psd_device_y1);
  pairs("psd_tie_y", f.psd_tie_y0, f.psd_tie_y1);
  f.vddl_pin_x = json_int(t, "vddl_pin_x", path);
  f.vddl_pin_width = json_int(t, "vddl_pin_width", path);
  json_pair(t, "vddl_pin_y", path, f.vddl_pin_y);
  auto rails = t.get_child_optional("vss_rails_y");
  if (!rails) throw InputError(path + ": missing 'vss_rails_y'");
  f.vss_rails_y = json_ints(*rails, path, "vss_rails_y");
  f.tracks_per_channel = json_int(t, "tracks_per_channel", path);
  f.pmos_finger_max = json_int(t, "pmos_finger_max", path);
  if (f.site_width <= 0 || f.cell_height <= 0 || f.tracks_per_channel < 1)
    throw InputError(path + ": frame sizes must be positive");
  return f;
}

}  // namespace daxlate
