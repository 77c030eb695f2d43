#include <algorithm>
#include <sstream>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/connected_components.hpp>
#include <boost/graph/topological_sort.hpp>

#include "placer.h"

namespace daxlate {

namespace {

[[noreturn]] void broken(const std::string& what) {
  throw std::runtime_error("model check failed: " + what);
}

struct PlacedPin {
  std::string net;
  int channel;
  Side side;
  bool gate;
  int column;
  int contact;
};

struct Terminal {
  const Device* device;
  std::string net;
  int column;
  bool gate;
  int contact;
};

std::vector<Terminal> terminals(const Cell& cell, const Solution& s) {
  std::vector<Terminal> out;
  for (auto& d : cell.devices) {
    int start = s.start.at(d.name);
    bool mirror = s.mirror.at(d.name);
    for (int j = 0; j <= d.fingers; ++j) {
      int column = mirror ? start + 2 * (d.fingers - j) : start + 2 * j;
      out.push_back({&d, j % 2 ? d.drain : d.source, column, false, column});
    }
    int contact = s.contact.at(d.name);
    if (contact < start || contact > start + 2 * d.fingers) broken(d.name + " has its gate contact off the device");
    for (int i = 0; i < d.fingers; ++i) out.push_back({&d, d.gate, start + 2 * i + 1, true, i == 0 ? contact : -1});
  }
  return out;
}

}  // namespace

void check_solution(const Cell& cell, const Geometry& g, const Solution& s) {
  auto all = terminals(cell, s);
  int last = g.last_column(s.sites);

  // devices apart, or sharing a column of one net and width
  std::map<std::string, std::vector<const Device*>> bands;
  for (auto& d : cell.devices) bands[d.band].push_back(&d);
  for (auto& [band, devices] : bands) {
    std::vector<const Device*> order = devices;
    std::sort(order.begin(), order.end(),
              [&](auto* a, auto* b) { return s.start.at(a->name) < s.start.at(b->name); });
    for (size_t k = 0; k < order.size(); ++k) {
      int start = s.start.at(order[k]->name), end = start + 2 * order[k]->fingers;
      if (start < 0 || end > last || start % 2) broken(order[k]->name + " is off the grid or the cell");
      if (k + 1 == order.size()) break;
      const Device* next = order[k + 1];
      int gap = s.start.at(next->name) - end;
      if (gap >= 2) continue;
      std::string right, left;
      for (auto& t : all) {
        if (t.gate) continue;
        if (t.device == order[k] && t.column == end) right = t.net;
        if (t.device == next && t.column == end) left = t.net;
      }
      if (gap != 0 || right != left || order[k]->finger_width != next->finger_width)
        broken(order[k]->name + " and " + next->name + " overlap");
    }
  }

  // pins per channel
  std::vector<PlacedPin> pins;
  for (auto& t : all) {
    if (is_power(t.net)) continue;
    auto& band = g.bands.at(t.device->band);
    pins.push_back({t.net, band.channel, band.side, t.gate, t.column, t.contact});
  }
  for (auto& p : pins) {
    if (p.contact < 0) continue;
    auto it = s.routes[p.channel].find(p.net);
    if (it == s.routes[p.channel].end()) broken(p.net + " has no track in channel " + std::to_string(p.channel));
    if (p.contact < it->second.left || p.contact > it->second.right)
      broken(p.net + " misses a pin at column " + std::to_string(p.contact));
  }

  for (int ch = 0; ch < 2; ++ch) {
    auto& routes = s.routes[ch];
    for (auto& [a, ra] : routes) {
      if (ra.track < 0 || ra.track >= g.tracks) broken(a + " is off the tracks");
      for (auto& [b, rb] : routes)
        if (a < b && ra.track == rb.track && ra.right >= rb.left && rb.right >= ra.left)
          broken(a + " and " + b + " overlap on track " + std::to_string(ra.track));
    }

    // stubs crossing segments
    for (auto& p : pins) {
      if (p.channel != ch || p.gate) continue;
      int ta = routes.at(p.net).track;
      for (auto& [b, rb] : routes) {
        if (b == p.net) continue;
        bool passed = p.side == Side::lower ? rb.track < ta : rb.track > ta;
        if (passed && rb.left <= p.column && p.column <= rb.right)
          broken(p.net + " stub at column " + std::to_string(p.column) + " crosses " + b);
      }
    }

    // vertical constraint graph
    std::map<std::string, int> index;
    for (auto& [net, r] : routes) index.emplace(net, static_cast<int>(index.size()));
    using Directed = boost::adjacency_list<boost::vecS, boost::vecS, boost::directedS>;
    Directed graph(index.size());
    for (auto& low : pins) {
      if (low.channel != ch || low.side != Side::lower) continue;
      for (auto& high : pins) {
        if (high.channel != ch || high.side != Side::upper || high.net == low.net) continue;
        if (high.column != low.column || high.gate != low.gate) continue;
        boost::add_edge(index[low.net], index[high.net], graph);
        int apart = low.gate ? 2 : 1;
        if (routes.at(high.net).track < routes.at(low.net).track + apart)
          broken(low.net + " and " + high.net + " meet at column " + std::to_string(low.column));
      }
    }
    std::vector<Directed::vertex_descriptor> sorted;
    try {
      boost::topological_sort(graph, std::back_inserter(sorted));
    } catch (const boost::not_a_dag&) {
      broken("the vertical constraints of channel " + std::to_string(ch) + " have a cycle");
    }
  }

  // every net in one piece
  std::map<std::string, std::vector<int>> members;
  using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS>;
  Graph graph;
  auto vertex = [&](void) { return static_cast<int>(boost::add_vertex(graph)); };
  std::map<std::string, int> segment[2], anchor;
  for (int ch = 0; ch < 2; ++ch)
    for (auto& [net, r] : s.routes[ch]) {
      segment[ch][net] = vertex();
      members[net].push_back(segment[ch][net]);
    }
  for (auto net : {"VDD", "VSS", "VDDL"}) {
    anchor[net] = vertex();
    members[net].push_back(anchor[net]);
  }
  for (auto& [net, column] : s.crossings) {
    auto &r0 = s.routes[0].at(net), &r1 = s.routes[1].at(net);
    if (column < r0.left || column > r0.right || column < r1.left || column > r1.right)
      broken(net + " crossing misses a segment");
    if (std::abs(column - g.pin_column) <= g.metal2_keepout) broken(net + " crossing meets the VDDL pin");
    boost::add_edge(segment[0][net], segment[1][net], graph);
  }
  for (auto& t : all) {
    int v = vertex();
    members[t.net].push_back(v);
    if (t.net == "VDDL") {
      if (t.column != g.pin_column) broken(t.device->name + " VDDL terminal is off the pin column");
      boost::add_edge(v, anchor["VDDL"], graph);
    } else if (is_power(t.net)) {
      boost::add_edge(v, anchor[t.net], graph);
    } else {
      int ch = g.bands.at(t.device->band).channel;
      boost::add_edge(v, segment[ch].at(t.net), graph);
    }
  }
  std::vector<int> component(boost::num_vertices(graph));
  boost::connected_components(graph, component.data());
  for (auto& [net, vertices] : members)
    for (int v : vertices)
      if (component[v] != component[vertices.front()]) broken(net + " is not connected");
}

namespace {

struct Shape {
  std::string layer, net;
  int box[4];
};

std::string box_json(const int b[4]) {
  std::ostringstream o;
  o << "[" << b[0] << ", " << b[1] << ", " << b[2] << ", " << b[3] << "]";
  return o.str();
}

}  // namespace

std::string placement_json(const Cell& cell, const Geometry& g, const Solution& s) {
  std::vector<Shape> shapes;
  auto add = [&](const std::string& layer, const std::string& net, int x1, int y1, int x2, int y2) {
    shapes.push_back({layer, net, {std::min(x1, x2), std::min(y1, y2), std::max(x1, x2), std::max(y1, y2)}});
  };
  int m1 = g.m1_width / 2;
  int cont = g.cont / 2;
  int pad = cont + g.cont_poly_enclosure;
  int via = g.via / 2;
  auto track_y = [&](int ch, const std::string& net) { return g.track_y[ch][s.routes[ch].at(net).track]; };

  std::ostringstream devices;
  int island_left = 1 << 30, island_right = -(1 << 30);
  bool first = true;
  for (auto& d : cell.devices) {
    auto& band = g.bands.at(d.band);
    int start = s.start.at(d.name);
    bool mirror = s.mirror.at(d.name);
    int x0 = g.x(start) - g.diffusion_half;
    int y0 = band.top_aligned ? band.rail_edge - d.finger_width : band.rail_edge;
    int channel_edge = band.top_aligned ? y0 : y0 + d.finger_width;
    int rail_edge = band.top_aligned ? y0 + d.finger_width : y0;
    if (d.band == "vddl") {
      island_left = std::min(island_left, x0);
      island_right = std::max(island_right, g.x(start + 2 * d.fingers) + g.diffusion_half);
    }

    devices << (first ? "" : ",\n") << "    {\"name\": \"" << d.name << "\", \"pcell\": \""
            << (d.kind == 'n' ? "nmos" : "pmos") << "\", \"model\": \"" << d.model << "\", \"w\": "
            << d.finger_width << ", \"l\": " << d.length << ", \"ng\": " << d.fingers << ", \"band\": \""
            << d.band << "\", \"x\": " << x0 << ", \"y\": " << y0 << ", \"mirror\": "
            << (mirror ? "true" : "false") << "}";
    first = false;

    for (int j = 0; j <= d.fingers; ++j) {
      int column = mirror ? start + 2 * (d.fingers - j) : start + 2 * j;
      std::string net = j % 2 ? d.drain : d.source;
      int x = g.x(column);
      if (net == "VDDL") {
        int half = (g.via + 2 * g.via_m1_enclosure) / 2;
        add("Metal1", net, x - half, rail_edge - g.vddl_pad_height, x + half, rail_edge);
        int centre = rail_edge - g.vddl_pad_height / 2;
        add("Via1", net, x - via, centre - via, x + via, centre + via);
      } else if (is_power(net)) {
        add("Metal1", net, x - m1, band.rail_y, x + m1, rail_edge);
      } else {
        int y = track_y(band.channel, net);
        add("Metal1", net, x - m1, channel_edge, x + m1, band.side == Side::lower ? y + m1 : y - m1);
      }
    }
    // gate fingers, a poly bar joining them and one contact
    int y = track_y(band.channel, d.gate);
    int half_l = d.length / 2;
    for (int i = 0; i < d.fingers; ++i) {
      int x = g.x(start + 2 * i + 1);
      add("GatPoly", d.gate, x - half_l, channel_edge, x + d.length - half_l, y);
    }
    int xc = g.x(s.contact.at(d.name));
    int first_gate = g.x(start + 1), last_gate = g.x(start + 2 * d.fingers - 1);
    add("GatPoly", d.gate, std::min(first_gate - half_l, xc - pad), y - pad,
        std::max(last_gate + d.length - half_l, xc + pad), y + pad);
    add("Cont", d.gate, xc - cont, y - cont, xc + cont, y + cont);
    add("Metal1", d.gate, xc - cont - g.cont_m1_endcap, y - m1, xc + cont + g.cont_m1_endcap, y + m1);
  }

  for (int ch = 0; ch < 2; ++ch)
    for (auto& [net, r] : s.routes[ch]) {
      int y = g.track_y[ch][r.track];
      add("Metal1", net, g.x(r.left) - m1, y - m1, g.x(r.right) + m1, y + m1);
    }

  for (auto& [net, column] : s.crossings) {
    int x = g.x(column);
    int ys[2] = {track_y(0, net), track_y(1, net)};
    for (int y : ys) {
      add("Via1", net, x - via, y - via, x + via, y + via);
      add("Metal1", net, x - via - g.via_m1_endcap, y - via - g.via_m1_enclosure,
          x + via + g.via_m1_endcap, y + via + g.via_m1_enclosure);
    }
    add("Metal2", net, x - g.m2_width / 2, ys[0] - via - g.via_m2_endcap, x + g.m2_width / 2,
        ys[1] + via + g.via_m2_endcap);
  }

  // island tie under the VDDL pin
  bool island = island_right > island_left;
  std::ostringstream regions;
  int vdd_nwell_x1 = -g.neighbour_reach;
  if (island) {
    int x = g.x(g.pin_column);
    int mid = (g.tie_y[0] + g.tie_y[1]) / 2;
    int tie_half = g.tie_activ / 2;
    add("Activ", "VDDL", x - tie_half, g.tie_y[0], x + tie_half, g.tie_y[1]);
    add("Cont", "VDDL", x - cont, mid - cont, x + cont, mid + cont);
    int side = g.tie_pad;
    add("Metal1", "VDDL", x - side / 2, mid - side / 2, x + side / 2, mid + side / 2);
    add("Via1", "VDDL", x - via, mid - via, x + via, mid + via);
    int nwell[4] = {island_left - g.nwell_enclose_p, g.vdd_nwell_y0, island_right + g.nwell_enclose_p,
                    g.tie_y[1] + g.nwell_enclose_tie};
    int psd[4] = {island_left - g.psd_enclose, g.psd_device_y[0], island_right + g.psd_enclose,
                  g.psd_device_y[1]};
    vdd_nwell_x1 = nwell[2] + g.nwell_gap;
    regions << "    \"vddl_island_nwell\": " << box_json(nwell) << ",\n    \"vddl_island_psd\": "
            << box_json(psd) << ",\n";
  }
  regions << "    \"vdd_nwell_x1\": " << vdd_nwell_x1 << "\n";

  std::sort(shapes.begin(), shapes.end(), [](const Shape& a, const Shape& b) {
    return std::tie(a.layer, a.net, a.box[0], a.box[1], a.box[2], a.box[3]) <
           std::tie(b.layer, b.net, b.box[0], b.box[1], b.box[2], b.box[3]);
  });

  std::ostringstream o;
  o << "{\n  \"cell\": \"" << cell.name << "\",\n  \"sites\": " << s.sites << ",\n  \"width\": "
    << s.sites * g.site_width << ",\n  \"height\": " << g.cell_height << ",\n  \"columns\": {\"origin\": "
    << g.origin << ", \"pitch\": " << g.half_pitch << "},\n  \"devices\": [\n" << devices.str()
    << "\n  ],\n  \"shapes\": [\n";
  for (size_t i = 0; i < shapes.size(); ++i)
    o << "    {\"layer\": \"" << shapes[i].layer << "\", \"net\": \"" << shapes[i].net << "\", \"box\": "
      << box_json(shapes[i].box) << "}" << (i + 1 < shapes.size() ? ",\n" : "\n");
  o << "  ],\n  \"pins\": [\n";
  bool first_pin = true;
  for (auto& port : cell.ports) {
    if (is_power(port)) continue;
    int ch = s.pin_channel.at(port);
    auto& r = s.routes[ch].at(port);
    int y = g.track_y[ch][r.track];
    int b[4] = {g.x(r.left) - m1, y - m1, g.x(r.right) + m1, y + m1};
    o << (first_pin ? "" : ",\n") << "    {\"name\": \"" << port << "\", \"layer\": \"Metal1\", \"box\": "
      << box_json(b) << "}";
    first_pin = false;
  }
  o << "\n  ],\n  \"regions\": {\n" << regions.str() << "  }\n}\n";
  return o.str();
}

}  // namespace daxlate
