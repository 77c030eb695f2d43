#include <algorithm>
#include <cctype>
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

std::ifstream open_input(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path + ": cannot open");
  return in;
}

std::string hex_byte(unsigned char c) {
  const char* digits = "0123456789abcdef";
  return std::string("0x") + digits[c >> 4] + digits[c & 15];
}

// Bytes of a name outside printable ASCII, written as \xNN for messages.
std::string shown(const std::string& name) {
  std::string out;
  for (unsigned char c : name)
    out += c >= 0x20 && c < 0x7f ? std::string(1, static_cast<char>(c)) : "\\x" + hex_byte(c).substr(2);
  return out;
}

// Length of the UTF-8 sequence at name[i] and its code point, or 0 when the
// bytes there are no UTF-8.
size_t utf8_at(const std::string& name, size_t i, unsigned& code) {
  unsigned char c = name[i];
  size_t length = c < 0x80 ? 1 : c >= 0xc2 && c <= 0xdf ? 2 : c >= 0xe0 && c <= 0xef ? 3 : c >= 0xf0 && c <= 0xf4 ? 4 : 0;
  if (!length || i + length > name.size()) return 0;
  code = length == 1 ? c : c & (0x7f >> length);
  for (size_t k = 1; k < length; ++k) {
    unsigned char next = name[i + k];
    if ((next & 0xc0) != 0x80) return 0;
    code = code << 6 | (next & 0x3f);
  }
  static const unsigned least[] = {0, 0, 0x80, 0x800, 0x10000};
  if (code < least[length] || code > 0x10ffff || (code >= 0xd800 && code <= 0xdfff)) return 0;
  return length;
}

// Names go into the placement JSON as they are, so a quote, a backslash, a
// control character or a byte that is not UTF-8 is refused where it is read.
void check_name(const std::string& path, int line, const std::string& name) {
  for (size_t i = 0; i < name.size();) {
    unsigned char c = name[i];
    unsigned code = 0;
    size_t length = utf8_at(name, i, code);
    std::string what;
    if (c == '"' || c == '\\')
      what = std::string("the character ") + static_cast<char>(c);
    else if (!length)
      what = "the byte " + hex_byte(c) + ", which is not UTF-8";
    else if (code < 0x20 || (code >= 0x7f && code <= 0x9f))
      what = "the control character " + hex_byte(static_cast<unsigned char>(code));
    if (!what.empty()) fail(path, line, "name '" + shown(name) + "' holds " + what);
    i += length;
  }
}

// A line cut before its end-of-line comment, which ngspice starts with ';',
// '//' or a '$' after a blank.
std::string without_inline_comment(const std::string& line) {
  size_t end = std::min(line.find(';'), line.find("//"));
  for (size_t at = line.find('$'); at != std::string::npos && at < end; at = line.find('$', at + 1))
    if (at == 0 || std::isspace(static_cast<unsigned char>(line[at - 1]))) end = at;
  return line.substr(0, end);
}

// ngspice reads 'w = 0.5u' as 'w=0.5u'.
std::string close_equals(const std::string& line) {
  std::string out;
  for (size_t i = 0; i < line.size(); ++i) {
    if (line[i] != '=') {
      out += line[i];
      continue;
    }
    while (!out.empty() && std::isspace(static_cast<unsigned char>(out.back()))) out.pop_back();
    out += '=';
    while (i + 1 < line.size() && std::isspace(static_cast<unsigned char>(line[i + 1]))) ++i;
  }
  return out;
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
  if (!std::isfinite(v)) return false;
  double r = std::round(v);
  if (std::fabs(v - r) > 1e-6 || r <= 0 || r > max_nm) return false;
  nm = static_cast<int>(r);
  return true;
}

pt::ptree read_json(const std::string& path) {
  std::ifstream in = open_input(path);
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
  if (!v || !std::isfinite(*v) || std::fabs(*v) > 1e9) throw InputError(path + ": missing or garbled number '" + key + "'");
  if (*v != std::round(*v))
    throw InputError(path + ": '" + key + "' must be a whole number, not " + tree.get<std::string>(key));
  return static_cast<int>(*v);
}

std::vector<int> json_ints(const pt::ptree& tree, const std::string& path, const std::string& what) {
  std::vector<int> out;
  for (auto& item : tree) {
    double v = 0;
    try {
      size_t used = 0;
      v = std::stod(item.second.data(), &used);
      if (used != item.second.data().size() || !std::isfinite(v)) throw 0;
    } catch (...) {
      throw InputError(path + ": garbled number in " + what);
    }
    if (std::fabs(v) > 1e9) throw InputError(path + ": number out of range in " + what);
    if (v != std::round(v))
      throw InputError(path + ": '" + what + "' holds " + item.second.data() + ", not a whole number");
    out.push_back(static_cast<int>(v));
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
  std::ifstream in = open_input(path);

  // Join continuation lines, keeping the first line number. As in ngspice, a
  // '+' may be indented, and comment and blank lines between a line and its
  // continuation are skipped, so the continuation joins the line before them.
  std::vector<std::pair<int, std::string>> lines;
  std::string text;
  int number = 0;
  while (std::getline(in, text)) {
    ++number;
    // ngspice takes a byte order mark for part of the first line and then
    // sees no .subckt or comment there, so the benches could not read the file.
    if (number == 1 && text.compare(0, 3, "\xef\xbb\xbf") == 0)
      fail(path, number, "the file starts with a UTF-8 byte order mark, which ngspice reads as part of the line; "
                         "save the file without it");
    text = without_inline_comment(text);
    auto first = text.find_first_not_of(" \t\r\f\v");
    if (first == std::string::npos || text[first] == '*') continue;
    if (text[first] == '+') {
      if (lines.empty()) fail(path, number, "continuation with nothing before it");
      lines.back().second += " " + text.substr(first + 1);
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
    auto words = split(close_equals(line));
    if (words.empty() || words[0][0] == '*') continue;
    std::string head = lower(words[0]);
    if (head == ".subckt") {
      if (done || inside) fail(path, n, "a second .subckt; one cell per file");
      if (words.size() < 2) fail(path, n, ".subckt without a name");
      cell.name = words[1];
      check_name(path, n, cell.name);
      std::set<std::string> seen;
      for (size_t i = 2; i < words.size(); ++i) {
        if (words[i].find('=') != std::string::npos) fail(path, n, "parameters on the .subckt line are not read: " + words[i]);
        check_name(path, n, words[i]);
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
    check_name(path, n, d.name);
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
    for (size_t i = 1; i < 5; ++i) check_name(path, n, words[i]);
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

  // every supply that a device uses is a port
  std::set<std::string> ports(cell.ports.begin(), cell.ports.end());
  for (auto& d : cell.devices)
    for (auto& net : {d.drain, d.gate, d.source, d.bulk})
      if (is_power(net) && !ports.count(net))
        fail(path, d.line, "device '" + d.name + "' uses the supply " + net + ", which is not a port of .subckt " + cell.name);
  return cell;
}

void read_floorplan(const std::string& path, Cell& cell) {
  static const std::map<std::string, char> bands = {{"n0", 'n'}, {"p0", 'p'}, {"p1", 'p'}, {"n1", 'n'}, {"vddl", 'p'}};
  std::ifstream in = open_input(path);
  std::map<std::string, Device*> by_name;
  for (auto& d : cell.devices) by_name[lower(d.name)] = &d;
  std::map<std::string, std::string> ports;
  for (auto& p : cell.ports) ports[lower(p)] = p;

  std::map<std::string, int> side_lines;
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
      auto band = bands.find(words[2]);
      if (band == bands.end()) fail(path, n, "unknown band '" + words[2] + "'");
      if (!it->second->band.empty()) fail(path, n, "device '" + words[1] + "' given twice");
      if (band->second != it->second->kind)
        fail(path, n, "device '" + it->second->name + "' is a" + (it->second->kind == 'n' ? "n NMOS" : " PMOS") +
                          " and cannot sit in band " + words[2]);
      it->second->band = words[2];
    } else if (words[0] == "pin" && words.size() == 3) {
      if (words[2] != "left" && words[2] != "right") fail(path, n, "pin side must be left or right");
      auto port = ports.find(lower(words[1]));
      if (port == ports.end()) fail(path, n, "no port '" + words[1] + "' on the cell");
      if (is_power(port->second)) fail(path, n, port->second + " is a supply; only signal pins have a side");
      auto first = side_lines.emplace(port->second, n);
      if (!first.second)
        fail(path, n, "pin '" + words[1] + "' is given a side on line " + std::to_string(first.first->second) + " too");
      cell.pin_sides[port->second] = words[2];
    } else {
      fail(path, n, "expected 'device NAME BAND' or 'pin NAME SIDE'");
    }
  }

  // Sides only put the left pins before the right ones, so a side with no
  // pin on the other would order nothing.
  std::map<std::string, int> first_line;
  for (auto& [pin, side] : cell.pin_sides) {
    auto at = first_line.emplace(side, side_lines[pin]);
    if (!at.second) at.first->second = std::min(at.first->second, side_lines[pin]);
  }
  if (first_line.size() == 1) {
    auto& [side, line] = *first_line.begin();
    fail(path, line, "pins are put " + side + " but none " + (side == "left" ? "right" : "left") +
                         ", and a side only orders the left pins before the right ones");
  }
  for (auto& d : cell.devices)
    if (d.band.empty()) throw InputError(path + ": device '" + d.name + "' has no band");
}

namespace {

// A rule's value scaled from um, refused by name when it is missing, garbled,
// off the whole unit or below least.
long long rule_value(const Rules& rules, const std::string& name, double scale, long long least, const char* unit) {
  auto it = rules.microns.find(name);
  if (it == rules.microns.end()) {
    auto text = rules.garbled.find(name);
    if (text != rules.garbled.end())
      throw InputError(rules.source + ": rule '" + name + "' has the garbled value '" + text->second +
                       "', not a number in um");
    throw InputError(rules.source + ": rule '" + name + "' is missing");
  }
  std::ostringstream value;
  value << it->second;
  double v = it->second * scale;
  double r = std::round(v);
  if (std::fabs(v) > 1e12) throw InputError(rules.source + ": rule '" + name + "' = " + value.str() + " is out of range");
  if (std::fabs(v - r) > 1e-3)
    throw InputError(rules.source + ": rule '" + name + "' = " + value.str() + " is not a whole number of " + unit);
  if (r < least)
    throw InputError(rules.source + ": rule '" + name + "' = " + value.str() +
                     (least > 0 ? " must be above zero" : " must not be negative"));
  return static_cast<long long>(r);
}

}  // namespace

int Rules::nm(const std::string& name, int least) const {
  long long v = rule_value(*this, name, 1e3, least, "nm");
  if (v > 1000000) throw InputError(source + ": rule '" + name + "' is over 1 mm");
  return static_cast<int>(v);
}

long long Rules::square_nm(const std::string& name) const { return rule_value(*this, name, 1e6, 1, "nm2"); }

Rules read_rules(const std::string& path) {
  auto tree = read_json(path);
  auto rules = tree.get_child_optional("drc_rules");
  if (!rules) throw InputError(path + ": no drc_rules object");
  Rules out;
  out.source = path;
  // Rules without a number, such as 'No value', are kept as text and
  // reported only if the engine uses them.
  for (auto& item : *rules) {
    const std::string& text = item.second.data();
    try {
      size_t used = 0;
      double v = std::stod(text, &used);
      if (used == text.size() && std::isfinite(v)) {
        out.microns[item.first] = v;
        continue;
      }
    } catch (...) {
    }
    out.garbled[item.first] = text;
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

  // The kit's CoreSite (sg13g2_stdcell.lef) is 0.48 by 3.78 um, and a cell
  // is two rows of it.
  if (f.site_width != 480)
    throw InputError(path + ": 'site_width' is " + std::to_string(f.site_width) + ", not the kit's CoreSite width of 480");
  if (f.cell_height != 7560)
    throw InputError(path + ": 'cell_height' is " + std::to_string(f.cell_height) +
                     ", not two rows of the kit's CoreSite, 7560");

  // The bands are measured from VSS rails at the bottom and top edges.
  if (f.vss_rails_y != std::vector<int>{0, f.cell_height})
    throw InputError(path + ": 'vss_rails_y' must hold the two VSS rails, at 0 and at 'cell_height' " +
                     std::to_string(f.cell_height));
  for (auto [key, value] : {std::pair<const char*, int>{"rail_width", f.rail_width}, {"vddl_pin_width", f.vddl_pin_width},
                            {"tracks_per_channel", f.tracks_per_channel}, {"pmos_finger_max", f.pmos_finger_max}})
    if (value <= 0) throw InputError(path + ": '" + key + "' must be above zero");
  for (auto [key, range] : {std::pair<std::string, int*>{"vdd_nwell_y", f.vdd_nwell_y}, {"vddl_pin_y", f.vddl_pin_y},
                            {"psd_device_y", f.psd_device_y0}, {"psd_device_y", f.psd_device_y1},
                            {"psd_tie_y", f.psd_tie_y0}, {"psd_tie_y", f.psd_tie_y1}})
    if (range[0] >= range[1]) throw InputError(path + ": '" + key + "' holds an empty or reversed range");
  return f;
}

}  // namespace daxlate
