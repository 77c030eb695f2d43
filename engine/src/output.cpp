#include <algorithm>
#include <array>
#include <cmath>
#include <functional>
#include <numeric>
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
  bool metal2;
};

// The straight pieces of a net's wire: track, left and right column.
std::vector<std::array<int, 3>> route_pieces(const NetRoute& r) {
  if (r.dogleg < 0) return {{r.track, r.left, r.right}};
  return {{r.track, r.left, r.dogleg}, {r.track_after, r.dogleg, r.right}};
}

struct Terminal {
  const Device* device;
  std::string net;
  int index;   // diffusion terminal 0 .. fingers, or -1 for the gate contact
  int column;
  bool gate;
};

int terminal_column(const Geometry& g, const Device& d, const Solution& s, int j) {
  int start = s.start.at(d.name);
  int pitch = g.finger_columns(d);
  return s.mirror.at(d.name) ? start + pitch * (d.fingers - j) : start + pitch * j;
}

std::vector<Terminal> terminals(const Cell& cell, const Geometry& g, const Solution& s) {
  std::vector<Terminal> out;
  for (auto& d : cell.devices) {
    int start = s.start.at(d.name);
    for (int j = 0; j <= d.fingers; ++j)
      out.push_back({&d, j % 2 ? d.drain : d.source, j, terminal_column(g, d, s, j), false});
    auto contact = s.contact.find(d.name);
    if (contact == s.contact.end()) broken(d.name + " has no gate contact");
    if (contact->second < start || contact->second > start + g.device_columns(d))
      broken(d.name + " has its gate contact off the device");
    out.push_back({&d, gate_route(d), -1, contact->second, true});
  }
  return out;
}

// Terminals of stack nets that the solution puts on one column.
std::set<std::pair<std::string, int>> stacked_terminals(const Cell& cell, const Geometry& g, const Solution& s) {
  std::map<std::string, const Device*> by_name;
  for (auto& d : cell.devices) by_name[d.name] = &d;
  std::set<std::pair<std::string, int>> out;
  for (auto& stack : stack_nets(cell)) {
    const Device& a = *by_name.at(stack.devices[0]);
    const Device& b = *by_name.at(stack.devices[1]);
    if (terminal_column(g, a, s, stack.terminals[0]) != terminal_column(g, b, s, stack.terminals[1]))
      broken("stack net " + stack.net + " is not one shared column");
    out.insert({a.name, stack.terminals[0]});
    out.insert({b.name, stack.terminals[1]});
  }
  return out;
}

// Terminals of strap nets, which reach their net through a Via1 and the strap.
std::set<std::pair<std::string, int>> strapped_terminals(const Cell& cell) {
  std::set<std::pair<std::string, int>> out;
  for (auto& strap : strap_nets(cell))
    for (auto& terminal : strap.terminals) out.insert(terminal);
  return out;
}

long long square(long long v) { return v * v; }

struct Gap {
  long long dx, dy;
};

Gap gap(const int a[4], const int b[4]) {
  long long dx = std::max({0, b[0] - a[2], a[0] - b[2]});
  long long dy = std::max({0, b[1] - a[3], a[1] - b[3]});
  return {dx, dy};
}

// Boxes that overlap or share an edge of some length form one polygon.
bool joined(const int a[4], const int b[4]) {
  bool x = a[0] <= b[2] && b[0] <= a[2];
  bool y = a[1] <= b[3] && b[1] <= a[3];
  bool corner = (a[0] == b[2] || b[0] == a[2]) && (a[1] == b[3] || b[1] == a[3]);
  return x && y && !corner;
}

// A piece of a polygon's outline, with the side that faces outward.
struct Edge {
  bool horizontal;
  int at, from, to;  // the line it lies on and its extent along it
  int outward;       // +1 or -1 along the other axis
  const Shape* shape;
};

// The outline of the union of boxes: each box side less the parts that
// another box covers from outside.
std::vector<Edge> outline(const std::vector<const Shape*>& list) {
  std::vector<Edge> edges;
  for (auto* s : list) {
    const int* b = s->box;
    const Edge sides[4] = {{true, b[1], b[0], b[2], -1, s},
                           {true, b[3], b[0], b[2], +1, s},
                           {false, b[0], b[1], b[3], -1, s},
                           {false, b[2], b[1], b[3], +1, s}};
    for (auto& side : sides) {
      std::vector<std::pair<int, int>> open = {{side.from, side.to}};
      for (auto* o : list) {
        if (o == s) continue;
        const int* c = o->box;
        int low = side.horizontal ? c[1] : c[0], high = side.horizontal ? c[3] : c[2];
        int a0 = side.horizontal ? c[0] : c[1], a1 = side.horizontal ? c[2] : c[3];
        bool outside = side.outward < 0 ? low < side.at && high >= side.at : low <= side.at && high > side.at;
        if (!outside) continue;
        std::vector<std::pair<int, int>> rest;
        for (auto [f, t] : open) {
          if (a1 <= f || a0 >= t) {
            rest.push_back({f, t});
            continue;
          }
          if (a0 > f) rest.push_back({f, a0});
          if (a1 < t) rest.push_back({a1, t});
        }
        open = rest;
      }
      for (auto [f, t] : open) edges.push_back({side.horizontal, side.at, f, t, side.outward, s});
    }
  }
  return edges;
}

long long union_area(const std::vector<const int*>& boxes) {
  std::vector<int> xs, ys;
  for (auto* b : boxes) {
    xs.insert(xs.end(), {b[0], b[2]});
    ys.insert(ys.end(), {b[1], b[3]});
  }
  std::sort(xs.begin(), xs.end());
  std::sort(ys.begin(), ys.end());
  long long area = 0;
  for (size_t i = 0; i + 1 < xs.size(); ++i)
    for (size_t j = 0; j + 1 < ys.size(); ++j) {
      double cx = (xs[i] + xs[i + 1]) / 2.0, cy = (ys[j] + ys[j + 1]) / 2.0;
      for (auto* b : boxes)
        if (b[0] < cx && cx < b[2] && b[1] < cy && cy < b[3]) {
          area += static_cast<long long>(xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]);
          break;
        }
    }
  return area;
}

std::string where(const Shape& s) {
  std::ostringstream o;
  o << s.layer << " " << (s.net.empty() ? "-" : s.net) << " (" << s.box[0] / 1000.0 << ", " << s.box[1] / 1000.0
    << ") - (" << s.box[2] / 1000.0 << ", " << s.box[3] / 1000.0 << ")";
  return o.str();
}

struct LayerRule {
  int width, space;
  long long area;
  bool nets;  // shapes carry nets, so touching nets are shorts
};

}  // namespace

std::vector<Shape> cell_shapes(const Cell& cell, const Geometry& g, const Solution& s) {
  std::vector<Shape> shapes;
  auto add = [&](const std::string& layer, const std::string& net, const std::string& device, int x1, int y1, int x2,
                 int y2, bool wire = true) {
    shapes.push_back({layer, net, device, {std::min(x1, x2), std::min(y1, y2), std::max(x1, x2), std::max(y1, y2)}, wire});
  };
  int m1 = g.m1_width / 2;
  int cont = g.cont / 2;
  int pad = g.pad_half();
  int via = g.via / 2;
  auto track_y = [&](int ch, const std::string& net, int column) {
    auto it = s.routes[ch].find(net);
    if (it == s.routes[ch].end()) broken(net + " has no track in channel " + std::to_string(ch));
    int t = it->second.track_at(column);
    if (t < 0 || t >= g.tracks) broken(net + " is off the tracks");
    return g.track_y[ch][t];
  };
  int via_pad[2] = {via + g.via_m1_endcap, via + g.via_m1_enclosure};  // half sizes along and across a track
  int metal2_half = std::max(g.m2_width, g.via + 2 * g.via_m2_enclosure) / 2;
  int metal2_end = via + g.via_m2_endcap;
  auto bare = stacked_terminals(cell, g, s);
  auto strapped = strapped_terminals(cell);
  struct Reach {
    int centre = 0, left = 1 << 30, right = -(1 << 30);
  };
  std::map<std::string, Reach> strap_reach;

  int island_left = 1 << 30, island_right = -(1 << 30);
  for (auto& d : cell.devices) {
    auto& band = g.bands.at(d.band);
    const Footprint* f = g.footprint(d);
    if (!f) broken(d.name + " has no footprint");
    int start = s.start.at(d.name);
    bool mirror = s.mirror.at(d.name);
    int x0 = g.x(start) - g.diffusion_half;
    int y0 = band.top_aligned ? band.rail_edge - d.finger_width : band.rail_edge;
    int channel_edge = band.top_aligned ? y0 : y0 + d.finger_width;
    int rail_edge = band.top_aligned ? y0 + d.finger_width : y0;
    if (d.band == "vddl") {
      island_left = std::min(island_left, x0);
      island_right = std::max(island_right, g.x(start + g.device_columns(d)) + g.diffusion_half);
    }

    // PCell shapes, mirrored inside the Activ box
    int aw = f->activ[2] - f->activ[0];
    auto px = [&](int u1, int u2, int& x1, int& x2) {
      u1 -= f->activ[0];
      u2 -= f->activ[0];
      x1 = mirror ? x0 + aw - u2 : x0 + u1;
      x2 = mirror ? x0 + aw - u1 : x0 + u2;
    };
    auto py = [&](int v) { return y0 + v - f->activ[1]; };
    add("Activ", "", d.name, x0, y0, x0 + aw, py(f->activ[3]), false);
    for (auto& [u1, u2] : f->gates) {
      int x1, x2;
      px(u1, u2, x1, x2);
      add("GatPoly", d.gate, d.name, x1, py(f->poly_y[0]), x2, py(f->poly_y[1]), false);
    }
    for (int j = 0; j <= d.fingers; ++j) {
      if (bare.count({d.name, j})) continue;
      std::string net = j % 2 ? d.drain : d.source;
      int x1, x2;
      px(f->metal1_columns[j].first, f->metal1_columns[j].second, x1, x2);
      add("Metal1", net, d.name, x1, py(f->metal1_y[0]), x2, py(f->metal1_y[1]), false);
      for (auto& [v1, v2] : f->contact_rows) add("Cont", net, d.name, x1, py(v1), x2, py(v2), false);
    }

    // diffusion columns to rails, tracks or the VDDL pin
    for (int j = 0; j <= d.fingers; ++j) {
      if (bare.count({d.name, j})) continue;
      int column = terminal_column(g, d, s, j);
      std::string net = j % 2 ? d.drain : d.source;
      int x = g.x(column);
      if (net == "VDDL" || strapped.count({d.name, j})) {
        // a pad and Via1 at the rail-side end of the column, under the strap
        int half = (g.via + 2 * g.via_m1_enclosure) / 2;
        int inner = band.top_aligned ? rail_edge - g.vddl_pad_height : rail_edge + g.vddl_pad_height;
        add("Metal1", net, "", x - half, inner, x + half, rail_edge);
        int centre = (inner + rail_edge) / 2;
        add("Via1", net, "", x - via, centre - via, x + via, centre + via);
        auto& reach = strap_reach[net];
        reach.centre = centre;
        reach.left = std::min(reach.left, x);
        reach.right = std::max(reach.right, x);
      } else if (is_power(net)) {
        add("Metal1", net, "", x - m1, band.rail_y, x + m1, rail_edge);
      } else if (s.metal2_stubs.count({d.name, j})) {
        // Via1 at the channel end of the column, Metal2 to a Via1 on the track
        int y = track_y(band.channel, net, column);
        int inward = band.side == Side::lower ? -1 : 1;
        int pad_far = channel_edge + inward * 2 * g.stub_pad[1];
        int centre = channel_edge + inward * g.stub_pad[1];
        add("Metal1", net, "", x - g.stub_pad[0], pad_far, x + g.stub_pad[0], channel_edge);
        add("Via1", net, "", x - via, centre - via, x + via, centre + via);
        add("Via1", net, "", x - via, y - via, x + via, y + via);
        add("Metal1", net, "", x - via_pad[0], y - via_pad[1], x + via_pad[0], y + via_pad[1]);
        int far = centre + inward * metal2_end, near = y - inward * metal2_end;
        long long least = g.m2_min_area / (2 * metal2_half) + 10;
        if (std::abs(near - far) < least) far = near + inward * static_cast<int>(least);
        add("Metal2", net, "", x - metal2_half, far, x + metal2_half, near);
      } else {
        int y = track_y(band.channel, net, column);
        add("Metal1", net, "", x - m1, channel_edge, x + m1, band.side == Side::lower ? y + m1 : y - m1);
      }
    }

    // gate fingers to the track, a poly bar over them and one contact
    int y = track_y(band.channel, gate_route(d), s.contact.at(d.name));
    if (is_tie(gate_route(d))) {
      // a tied gate's stub, from its supply column to the contact
      int x = g.x(s.contact.at(d.name));
      add("Metal1", d.gate, "", x - m1, channel_edge, x + m1, band.side == Side::lower ? y + m1 : y - m1);
    }
    int pitch = g.finger_columns(d);
    int first_gate = 0, last_gate = 0;
    for (int i = 0; i < d.fingers; ++i) {
      int left = g.x(start + pitch * i + 1) - g.gate_length / 2;
      add("GatPoly", d.gate, d.name, left, channel_edge, left + d.length, y);
      if (i == 0) first_gate = left;
      last_gate = left + d.length;
    }
    int xc = g.x(s.contact.at(d.name));
    add("GatPoly", d.gate, d.name, std::min(first_gate, xc - pad), y - pad, std::max(last_gate, xc + pad), y + pad);
    add("Cont", d.gate, d.name, xc - cont, y - cont, xc + cont, y + cont);
    add("Metal1", d.gate, "", xc - cont - g.cont_m1_endcap, y - m1, xc + cont + g.cont_m1_endcap, y + m1);
  }

  // Segments, and the jog of a dogleg between its two tracks. A tie's wire
  // lies inside its contact's pad.
  for (int ch = 0; ch < 2; ++ch)
    for (auto& [net, r] : s.routes[ch]) {
      if (is_tie(net)) continue;
      int y = track_y(ch, net, r.left);
      if (r.dogleg < 0) {
        add("Metal1", net, "", g.x(r.left) - m1, y - m1, g.x(r.right) + m1, y + m1);
        continue;
      }
      int after = track_y(ch, net, r.right);
      add("Metal1", net, "", g.x(r.left) - m1, y - m1, g.x(r.dogleg) + m1, y + m1);
      add("Metal1", net, "", g.x(r.dogleg) - m1, after - m1, g.x(r.right) + m1, after + m1);
      add("Metal1", net, "", g.x(r.dogleg) - m1, std::min(y, after) - m1, g.x(r.dogleg) + m1, std::max(y, after) + m1);
    }

  for (auto& [net, column] : s.crossings) {
    int x = g.x(column);
    int ys[2] = {track_y(0, net, column), track_y(1, net, column)};
    for (int y : ys) {
      add("Via1", net, "", x - via, y - via, x + via, y + via);
      add("Metal1", net, "", x - via - g.via_m1_endcap, y - via - g.via_m1_enclosure, x + via + g.via_m1_endcap,
          y + via + g.via_m1_enclosure);
    }
    add("Metal2", net, "", x - g.m2_width / 2, ys[0] - via - g.via_m2_endcap, x + g.m2_width / 2,
        ys[1] + via + g.via_m2_endcap);
  }

  // Metal2 straps, the VDDL one from the pin
  int strap_half = std::max(g.m2_width, g.via + 2 * g.via_m2_enclosure) / 2;
  for (auto& [net, reach] : strap_reach) {
    int left = reach.left, right = reach.right;
    if (net == "VDDL") {
      if (right <= g.vddl_pin_x) continue;
      left = g.vddl_pin_x;
    }
    add("Metal2", net, "", left - g.strap_reach(), reach.centre - strap_half, right + g.strap_reach(),
        reach.centre + strap_half);
  }

  // island tie under the VDDL pin
  if (island_right > island_left) {
    int x = g.x(g.pin_column);
    int mid = (g.tie_y[0] + g.tie_y[1]) / 2;
    int tie_half = g.tie_activ / 2;
    add("Activ", "", "", x - tie_half, g.tie_y[0], x + tie_half, g.tie_y[1]);
    add("Cont", "VDDL", "", x - cont, mid - cont, x + cont, mid + cont);
    int side = g.tie_pad;
    add("Metal1", "VDDL", "", x - side / 2, mid - side / 2, x + side / 2, mid + side / 2);
    add("Via1", "VDDL", "", x - via, mid - via, x + via, mid + via);
  }

  // rails and the VDDL pin of the frame
  int width = s.sites * g.site_width, rail = g.rail_width / 2;
  for (int y : g.vss_rails_y) add("Metal1", "VSS", "", 0, y - rail, width, y + rail, false);
  add("Metal1", "VDD", "", 0, g.vdd_rail_y - rail, width, g.vdd_rail_y + rail, false);
  if (std::count(cell.ports.begin(), cell.ports.end(), "VDDL"))
    add("Metal2", "VDDL", "", g.vddl_pin_x - g.vddl_pin_width / 2, g.vddl_pin_y[0], g.vddl_pin_x + g.vddl_pin_width / 2,
        g.vddl_pin_y[1], false);
  return shapes;
}

std::vector<std::string> check_shapes(const std::vector<Shape>& shapes, const Geometry& g) {
  std::vector<std::string> faults;
  std::map<std::string, LayerRule> rules = {
      {"Activ", {0, g.activ_space, g.activ_min_area, false}},
      {"GatPoly", {g.poly_width, g.poly_space, 0, true}},
      {"Cont", {g.cont, g.cont_space, 0, true}},
      {"Metal1", {g.m1_width, g.m1_space, g.m1_min_area, true}},
      {"Via1", {g.via, g.via_space, 0, true}},
      {"Metal2", {g.m2_width, g.m2_space, g.m2_min_area, true}},
  };
  std::map<std::string, std::vector<const Shape*>> layers;
  for (auto& s : shapes) {
    if (!rules.count(s.layer)) {
      faults.push_back("no rules for layer " + s.layer);
      continue;
    }
    if (s.box[0] >= s.box[2] || s.box[1] >= s.box[3]) faults.push_back("empty box " + where(s));
    layers[s.layer].push_back(&s);
  }

  std::map<std::string, std::vector<int>> component_of;
  for (auto& [layer, list] : layers) {
    auto& rule = rules.at(layer);
    int n = static_cast<int>(list.size());

    // width
    for (auto* s : list)
      if (std::min(s->box[2] - s->box[0], s->box[3] - s->box[1]) < rule.width)
        faults.push_back(layer + " narrower than " + std::to_string(rule.width) + " nm: " + where(*s));

    // polygons, and shorts between nets
    std::vector<int> parent(n);
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> root = [&](int v) { return parent[v] == v ? v : parent[v] = root(parent[v]); };
    for (int a = 0; a < n; ++a)
      for (int b = a + 1; b < n; ++b)
        if (joined(list[a]->box, list[b]->box)) {
          if (rule.nets && list[a]->net != list[b]->net)
            faults.push_back("short: " + where(*list[a]) + " meets " + where(*list[b]));
          parent[root(a)] = root(b);
        }
    std::vector<int> component(n);
    for (int v = 0; v < n; ++v) component[v] = root(v);
    component_of[layer] = component;

    // Space and notch, between outline edges that face each other across
    // empty space, measured from edge to edge or corner to corner.
    auto edges = outline(list);
    for (size_t i = 0; i < edges.size(); ++i)
      for (size_t j = i + 1; j < edges.size(); ++j) {
        auto &p = edges[i], &q = edges[j];
        if (p.horizontal != q.horizontal || p.outward == q.outward) continue;
        const Edge& low = p.outward > 0 ? p : q;  // faces up or right
        const Edge& high = p.outward > 0 ? q : p;
        long long across = static_cast<long long>(high.at) - low.at;
        if (across < 0) continue;
        long long along = std::max({0, high.from - low.to, low.from - high.to});
        if (across == 0 && along == 0) continue;
        if (square(across) + square(along) >= square(rule.space)) continue;
        bool notch = component[std::find(list.begin(), list.end(), p.shape) - list.begin()] ==
                     component[std::find(list.begin(), list.end(), q.shape) - list.begin()];
        faults.push_back(layer + (notch ? " notch" : " space") + " under " + std::to_string(rule.space) + " nm: " +
                         where(*p.shape) + " and " + where(*q.shape));
      }

    // area of each polygon
    if (rule.area > 0) {
      std::map<int, std::vector<const int*>> polygons;
      for (int v = 0; v < n; ++v) polygons[component[v]].push_back(list[v]->box);
      for (auto& [c, boxes] : polygons) {
        long long area = union_area(boxes);
        if (area < rule.area)
          faults.push_back(layer + " area " + std::to_string(area) + " nm2 under " + std::to_string(rule.area) +
                           ": " + where(*list[c]));
      }
    }
  }

  // Engine poly keeps Gat_d from Activ. A gate strip starts on the edge of
  // its own device's Activ, which a shared column may join to a neighbour's,
  // so the strip is not measured against that piece of Activ. Gate contacts
  // keep Cnt_e from all Activ.
  auto& activ = layers["Activ"];
  auto& activ_component = component_of["Activ"];
  for (auto* poly : layers["GatPoly"]) {
    if (!poly->wire) continue;
    std::set<int> touched;
    for (size_t a = 0; a < activ.size(); ++a) {
      Gap d = gap(poly->box, activ[a]->box);
      if (d.dx == 0 && d.dy == 0) touched.insert(activ_component[a]);
    }
    for (int component : touched) {
      bool own = false;
      for (size_t a = 0; a < activ.size(); ++a)
        own |= activ_component[a] == component && activ[a]->device == poly->device;
      if (!own) faults.push_back("GatPoly meets another device's Activ: " + where(*poly));
    }
    for (size_t a = 0; a < activ.size(); ++a) {
      if (touched.count(activ_component[a])) continue;
      Gap d = gap(poly->box, activ[a]->box);
      if (square(d.dx) + square(d.dy) < square(g.poly_to_activ))
        faults.push_back("GatPoly to Activ under " + std::to_string(g.poly_to_activ) + " nm: " + where(*poly));
    }
  }
  for (auto* contact : layers["Cont"]) {
    if (!contact->wire || contact->device.empty()) continue;
    for (auto* a : activ) {
      Gap d = gap(contact->box, a->box);
      if (square(d.dx) + square(d.dy) < square(g.cont_poly_to_activ))
        faults.push_back("gate Cont to Activ under " + std::to_string(g.cont_poly_to_activ) + " nm: " + where(*contact));
    }
  }
  return faults;
}

void check_solution(const Cell& cell, const Geometry& g, const Solution& s) {
  auto all = terminals(cell, g, s);
  int last = g.last_column(s.sites);
  auto bare = stacked_terminals(cell, g, s);
  auto strapped = strapped_terminals(cell);

  // devices apart, or sharing a column of one net and width
  std::map<std::string, std::vector<const Device*>> bands;
  for (auto& d : cell.devices) bands[d.band].push_back(&d);
  for (auto& [band, devices] : bands) {
    std::vector<const Device*> order = devices;
    std::sort(order.begin(), order.end(),
              [&](auto* a, auto* b) { return s.start.at(a->name) < s.start.at(b->name); });
    for (size_t k = 0; k < order.size(); ++k) {
      int start = s.start.at(order[k]->name), end = start + g.device_columns(*order[k]);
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
    if (is_power(t.net) || (!t.gate && (bare.count({t.device->name, t.index}) || strapped.count({t.device->name, t.index}))))
      continue;
    auto& band = g.bands.at(t.device->band);
    bool metal2 = !t.gate && s.metal2_stubs.count({t.device->name, t.index});
    pins.push_back({t.net, band.channel, band.side, t.gate, t.column, metal2});
  }

  // A tied gate's contact sits on a supply column of its own device, where
  // its stub is a pin of the tie, and the tie's wire is that one column.
  for (auto& t : all) {
    if (!t.gate || !is_tie(t.net)) continue;
    const Device& d = *t.device;
    bool on_supply = false;
    for (int j = 0; j <= d.fingers; ++j)
      on_supply |= (j % 2 ? d.drain : d.source) == d.gate && terminal_column(g, d, s, j) == t.column;
    if (!on_supply)
      broken(d.name + " has its gate tied to " + d.gate + ", but its contact on column " + std::to_string(t.column) +
             " is on no " + d.gate + " column of " + d.name);
    auto& band = g.bands.at(d.band);
    auto it = s.routes[band.channel].find(t.net);
    if (it != s.routes[band.channel].end() &&
        (it->second.left != t.column || it->second.right != t.column || it->second.dogleg >= 0))
      broken(t.net + " has a wire beyond its contact's column " + std::to_string(t.column));
    pins.push_back({t.net, band.channel, band.side, false, t.column, false});
  }
  for (auto& p : pins) {
    auto it = s.routes[p.channel].find(p.net);
    if (it == s.routes[p.channel].end()) broken(p.net + " has no track in channel " + std::to_string(p.channel));
    if (p.column < it->second.left || p.column > it->second.right)
      broken(p.net + " misses a pin at column " + std::to_string(p.column));
    if (p.column == it->second.dogleg) broken(p.net + " has a pin on its dogleg column " + std::to_string(p.column));
  }
  for (auto& [device, index] : s.metal2_stubs) {
    bool found = false;
    for (auto& t : all) found |= !t.gate && t.device->name == device && t.index == index;
    if (!found || bare.count({device, index}) || strapped.count({device, index}))
      broken(device + " has a Metal2 stub on a terminal that takes none");
  }

  for (int ch = 0; ch < 2; ++ch) {
    auto& routes = s.routes[ch];
    for (auto& [a, ra] : routes) {
      for (auto& pa : route_pieces(ra))
        if (pa[0] < 0 || pa[0] >= g.tracks) broken(a + " is off the tracks");
      if (ra.dogleg >= 0 && (ra.dogleg <= ra.left || ra.dogleg >= ra.right || ra.track_after == ra.track))
        broken(a + " has a dogleg outside its wire");
      for (auto& [b, rb] : routes) {
        if (a >= b) continue;
        for (auto& pa : route_pieces(ra))
          for (auto& pb : route_pieces(rb))
            if (pa[0] == pb[0] && pa[2] >= pb[1] && pb[2] >= pa[1])
              broken(a + " and " + b + " overlap on track " + std::to_string(pa[0]));
      }
    }

    // Metal1 stubs and jogs crossing other nets' pieces
    for (auto& p : pins) {
      if (p.channel != ch || p.gate || p.metal2) continue;
      int ta = routes.at(p.net).track_at(p.column);
      for (auto& [b, rb] : routes) {
        if (b == p.net) continue;
        for (auto& piece : route_pieces(rb)) {
          bool passed = p.side == Side::lower ? piece[0] < ta : piece[0] > ta;
          if (passed && piece[1] <= p.column && p.column <= piece[2])
            broken(p.net + " stub at column " + std::to_string(p.column) + " crosses " + b);
        }
      }
    }
    for (auto& [a, ra] : routes) {
      if (ra.dogleg < 0) continue;
      int low = std::min(ra.track, ra.track_after), high = std::max(ra.track, ra.track_after);
      for (auto& [b, rb] : routes) {
        if (b == a) continue;
        for (auto& piece : route_pieces(rb))
          if (piece[0] >= low && piece[0] <= high && piece[1] <= ra.dogleg && ra.dogleg <= piece[2])
            broken(a + " dogleg at column " + std::to_string(ra.dogleg) + " crosses " + b);
      }
    }

    // Vertical constraint graph of the Metal1 stubs, over the pieces of the
    // nets, since a dogleg is what breaks a cycle of nets.
    std::map<std::pair<std::string, int>, int> index;
    auto piece_of = [&](const std::string& net, int column) {
      auto& r = routes.at(net);
      int k = r.dogleg >= 0 && column > r.dogleg;
      return index.emplace(std::make_pair(net, k), static_cast<int>(index.size())).first->second;
    };
    std::vector<std::pair<int, int>> edges;
    for (auto& low : pins) {
      if (low.channel != ch || low.side != Side::lower || low.gate || low.metal2) continue;
      for (auto& high : pins) {
        if (high.channel != ch || high.side != Side::upper || high.gate || high.metal2 || high.net == low.net) continue;
        if (high.column != low.column) continue;
        edges.push_back({piece_of(low.net, low.column), piece_of(high.net, high.column)});
        if (routes.at(high.net).track_at(high.column) < routes.at(low.net).track_at(low.column) + g.stub_tracks)
          broken(low.net + " and " + high.net + " meet at column " + std::to_string(low.column));
      }
    }
    using Directed = boost::adjacency_list<boost::vecS, boost::vecS, boost::directedS>;
    Directed graph(index.size());
    for (auto& [from, to] : edges) boost::add_edge(from, to, graph);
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
  std::map<std::string, int> column_vertex, strap_vertex;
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
    if (!s.routes[0].count(net) || !s.routes[1].count(net)) broken(net + " crossing misses a channel");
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
      // joined by the pin or by the strap from the pin
      if (t.column != g.pin_column && (t.device->band != "vddl" || t.column < g.pin_column))
        broken(t.device->name + " VDDL terminal is neither on the pin column nor on its strap");
      boost::add_edge(v, anchor["VDDL"], graph);
    } else if (!t.gate && strapped.count({t.device->name, t.index})) {
      auto it = strap_vertex.find(t.net);
      if (it == strap_vertex.end())
        strap_vertex[t.net] = v;
      else
        boost::add_edge(v, it->second, graph);
    } else if (is_power(t.net)) {
      boost::add_edge(v, anchor[t.net], graph);
    } else if (!t.gate && bare.count({t.device->name, t.index})) {
      // joined through the shared diffusion to its partner below
      std::string key = t.device->band + "#" + std::to_string(t.column);
      auto it = column_vertex.find(key);
      if (it == column_vertex.end())
        column_vertex[key] = v;
      else
        boost::add_edge(v, it->second, graph);
    } else {
      int ch = g.bands.at(t.device->band).channel;
      boost::add_edge(v, segment[ch].at(t.net), graph);
    }
  }
  // a tie joins its supply through its stub and the supply column's strip
  for (auto& d : cell.devices) {
    std::string tie = gate_route(d);
    if (!is_tie(tie)) continue;
    int v = segment[g.bands.at(d.band).channel].at(tie);
    boost::add_edge(v, anchor[d.gate], graph);
    members[d.gate].push_back(v);
  }
  std::vector<int> component(boost::num_vertices(graph));
  boost::connected_components(graph, component.data());
  for (auto& [net, vertices] : members)
    for (int v : vertices)
      if (component[v] != component[vertices.front()]) broken(net + " is not connected");

  // Each signal pin has two neighbouring landing spots on its segment, where a
  // router's Via1 and Metal2 pad keep Mn_b from all Metal2 of other nets.
  auto shapes = cell_shapes(cell, g, s);
  for (auto& port : cell.ports) {
    if (is_power(port)) continue;
    auto channel = s.pin_channel.find(port);
    if (channel == s.pin_channel.end() || !s.routes[channel->second].count(port)) broken(port + " has no pin");
    auto& r = s.routes[channel->second].at(port);
    int y = g.track_y[channel->second][r.track];
    int left = g.x(r.left) - g.m1_width / 2, right = g.x(r.right) + g.m1_width / 2;
    auto open = [&](int k) {
      int x = k * g.site_width;
      if (x - g.pin_spot < left || x + g.pin_spot > right) return false;
      int pad[4] = {x - g.landing_pad[0], y - g.landing_pad[1], x + g.landing_pad[0], y + g.landing_pad[1]};
      for (auto& shape : shapes) {
        if (shape.layer != "Metal2" || shape.net == port) continue;
        Gap d = gap(pad, shape.box);
        if (square(d.dx) + square(d.dy) < square(g.m2_space)) return false;
      }
      return true;
    };
    bool found = false;
    for (int k = 0; k * g.site_width <= s.sites * g.site_width && !found; ++k) found = open(k) && open(k + 1);
    if (!found) broken("pin " + port + " has no two open landing spots");
  }

  // the drawn shapes
  auto faults = check_shapes(shapes, g);
  if (!faults.empty()) {
    std::string text = std::to_string(faults.size()) + " shape faults, first: " + faults.front();
    broken(text);
  }
}

int blocked_tracks(const Cell& cell, const Geometry& g, const Solution& s) {
  std::vector<int> columns;
  for (auto& d : cell.devices)
    for (int j = 0; j <= d.fingers; ++j)
      if (s.metal2_stubs.count({d.name, j})) columns.push_back(terminal_column(g, d, s, j));
  int count = 0;
  for (int k = 0; k <= s.sites; ++k) {
    bool blocked = false;
    for (int column : columns) blocked |= g.blocks_track(column, k);
    count += blocked;
  }
  return count;
}

std::string json_string(const std::string& text) {
  std::ostringstream o;
  o << '"';
  for (char ch : text) {
    auto c = static_cast<unsigned char>(ch);
    switch (c) {
      case '"': o << "\\\""; break;
      case '\\': o << "\\\\"; break;
      case '\b': o << "\\b"; break;
      case '\f': o << "\\f"; break;
      case '\n': o << "\\n"; break;
      case '\r': o << "\\r"; break;
      case '\t': o << "\\t"; break;
      default:
        if (c < 0x20) {
          const char* hex = "0123456789abcdef";
          o << "\\u00" << hex[c >> 4] << hex[c & 15];
        } else {
          o << ch;
        }
    }
  }
  o << '"';
  return o.str();
}

namespace {

std::string box_json(const int b[4]) {
  std::ostringstream o;
  o << "[" << b[0] << ", " << b[1] << ", " << b[2] << ", " << b[3] << "]";
  return o.str();
}

}  // namespace

std::string placement_json(const Cell& cell, const Geometry& g, const Solution& s) {
  std::vector<Shape> shapes;
  for (auto& shape : cell_shapes(cell, g, s))
    if (shape.wire) shapes.push_back(shape);
  int m1 = g.m1_width / 2;
  auto bare = stacked_terminals(cell, g, s);

  std::ostringstream devices, bare_boxes;
  std::set<std::vector<int>> bare_seen;
  int island_left = 1 << 30, island_right = -(1 << 30);
  bool first = true, first_bare = true;
  for (auto& d : cell.devices) {
    auto& band = g.bands.at(d.band);
    int start = s.start.at(d.name);
    bool mirror = s.mirror.at(d.name);
    int x0 = g.x(start) - g.diffusion_half;
    int y0 = band.top_aligned ? band.rail_edge - d.finger_width : band.rail_edge;
    if (d.band == "vddl") {
      island_left = std::min(island_left, x0);
      island_right = std::max(island_right, g.x(start + g.device_columns(d)) + g.diffusion_half);
    }
    devices << (first ? "" : ",\n") << "    {\"name\": " << json_string(d.name) << ", \"pcell\": "
            << json_string(d.kind == 'n' ? "nmos" : "pmos") << ", \"model\": " << json_string(d.model)
            << ", \"w\": " << d.finger_width << ", \"l\": " << d.length << ", \"ng\": " << d.fingers
            << ", \"band\": " << json_string(d.band) << ", \"x\": " << x0 << ", \"y\": " << y0
            << ", \"mirror\": " << (mirror ? "true" : "false") << "}";
    first = false;

    // A stack column keeps its diffusion but loses the PCell's contacts and Metal1.
    for (int j = 0; j <= d.fingers; ++j) {
      if (!bare.count({d.name, j})) continue;
      int x = g.x(terminal_column(g, d, s, j));
      int b[4] = {x - g.diffusion_half, y0, x + g.diffusion_half, y0 + d.finger_width};
      if (!bare_seen.insert({b[0], b[1], b[2], b[3]}).second) continue;
      bare_boxes << (first_bare ? "" : ",\n") << "    " << box_json(b);
      first_bare = false;
    }
  }

  std::ostringstream regions;
  int vdd_nwell_x1 = -g.neighbour_reach;
  if (island_right > island_left) {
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
  o << "{\n  \"cell\": " << json_string(cell.name) << ",\n  \"sites\": " << s.sites << ",\n  \"width\": "
    << s.sites * g.site_width << ",\n  \"height\": " << g.cell_height << ",\n  \"columns\": {\"origin\": "
    << g.origin << ", \"pitch\": " << g.half_pitch << "},\n  \"vddl_pin\": "
    << (std::count(cell.ports.begin(), cell.ports.end(), "VDDL") ? "true" : "false") << ",\n  \"devices\": [\n" << devices.str()
    << "\n  ],\n  \"bare\": [\n" << bare_boxes.str() << (first_bare ? "" : "\n") << "  ],\n  \"shapes\": [\n";
  for (size_t i = 0; i < shapes.size(); ++i)
    o << "    {\"layer\": " << json_string(shapes[i].layer) << ", \"net\": " << json_string(shapes[i].net)
      << ", \"box\": " << box_json(shapes[i].box) << "}" << (i + 1 < shapes.size() ? ",\n" : "\n");
  o << "  ],\n  \"pins\": [\n";
  bool first_pin = true;
  for (auto& port : cell.ports) {
    if (is_power(port)) continue;
    int ch = s.pin_channel.at(port);
    auto& r = s.routes[ch].at(port);
    int y = g.track_y[ch][r.track];
    int b[4] = {g.x(r.left) - m1, y - m1, g.x(r.right) + m1, y + m1};
    o << (first_pin ? "" : ",\n") << "    {\"name\": " << json_string(port) << ", \"layer\": "
      << json_string("Metal1") << ", \"box\": " << box_json(b) << "}";
    first_pin = false;
  }
  o << "\n  ],\n  \"regions\": {\n" << regions.str() << "  }\n}\n";
  return o.str();
}

}  // namespace daxlate
