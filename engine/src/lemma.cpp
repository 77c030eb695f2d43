#include <algorithm>
#include <numeric>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/connected_components.hpp>

#include "placer.h"

namespace daxlate {

namespace {

std::string right_net(const Device& d, bool flipped) {
  std::string right = d.fingers % 2 ? d.drain : d.source;
  return flipped ? d.source : right;
}

std::string left_net(const Device& d, bool flipped) {
  std::string right = d.fingers % 2 ? d.drain : d.source;
  return flipped ? right : d.source;
}

}  // namespace

// Devices that can share a diffusion have one finger width, so each width
// forms its own diffusion graph: nets are vertices and devices are edges.
// A connected component with k odd vertices needs max(1, k/2) strips.
int least_strips(const std::vector<const Device*>& band) {
  std::map<int, std::vector<const Device*>> by_width;
  for (auto* d : band) by_width[d->finger_width].push_back(d);

  int strips = 0;
  for (auto& [width, devices] : by_width) {
    std::map<std::string, int> index;
    for (auto* d : devices)
      for (auto& net : {left_net(*d, false), right_net(*d, false)})
        index.emplace(net, static_cast<int>(index.size()));

    using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS>;
    Graph graph(index.size());
    std::vector<int> degree(index.size(), 0);
    for (auto* d : devices) {
      int a = index[left_net(*d, false)], b = index[right_net(*d, false)];
      boost::add_edge(a, b, graph);
      ++degree[a];
      ++degree[b];
    }

    std::vector<int> component(index.size());
    int count = boost::connected_components(graph, component.data());
    std::vector<int> odd(count, 0);
    for (size_t v = 0; v < index.size(); ++v) odd[component[v]] += degree[v] % 2;
    for (int c = 0; c < count; ++c) strips += std::max(1, odd[c] / 2);
  }
  return strips;
}

int least_strips_brute_force(const std::vector<const Device*>& band) {
  int n = static_cast<int>(band.size());
  if (n == 0) return 0;
  std::vector<int> order(n);
  std::iota(order.begin(), order.end(), 0);
  int best = n;
  do {
    for (int flips = 0; flips < (1 << n); ++flips) {
      int strips = 1;
      for (int k = 0; k + 1 < n; ++k) {
        const Device& a = *band[order[k]];
        const Device& b = *band[order[k + 1]];
        bool shares = a.finger_width == b.finger_width &&
                      right_net(a, flips >> k & 1) == left_net(b, flips >> (k + 1) & 1);
        strips += !shares;
      }
      best = std::min(best, strips);
    }
  } while (std::next_permutation(order.begin(), order.end()));
  return best;
}

// Lemmas of the relaxation, each under one literal of its group so that an
// unsat core names the groups that the proof used.
void Encoder::encode_lemmas() {
  auto& c = context_;
  const auto& g = geometry_;

  // diffusion strips per band
  for (auto& [band, shares] : shares_) {
    if (shares.empty()) continue;
    z3::expr total = c.int_val(0);
    for (auto& share : shares) total = total + share;
    int n = static_cast<int>(bands_.at(band).size());
    solver_.add(z3::implies(lemma_literal("strips:" + band), total <= n - least_strips(bands_.at(band))));
  }

  // Track density. Two pieces on one track keep segment_gap columns between
  // their ends, so no two nets whose spans meet a window of segment_gap
  // columns share a track there.
  for (int ch = 0; ch < 2; ++ch) {
    if (nets_[ch].empty()) continue;
    z3::expr literal = lemma_literal("density:" + std::to_string(ch));
    for (int x = 0; x + g.segment_gap - 1 <= last_column_; ++x) {
      z3::expr_vector meets(c);
      for (auto& net : nets_[ch])
        meets.push_back(lefts_[ch].at(net) <= x + g.segment_gap - 1 && rights_[ch].at(net) >= x);
      solver_.add(z3::implies(literal, z3::atmost(meets, g.tracks)));
    }
  }
}

std::map<int, int> channel_density(const Cell&, const Geometry& g, const Solution& s, int channel) {
  std::map<int, int> out;
  int last = g.last_column(s.sites);
  for (int x = 0; x + g.segment_gap - 1 <= last; ++x) {
    int count = 0;
    for (auto& [net, r] : s.routes[channel]) count += r.left <= x + g.segment_gap - 1 && r.right >= x;
    out[x] = count;
  }
  return out;
}

std::vector<std::string> lemma_violations(const Cell& cell, const Geometry& g, const Solution& s) {
  std::vector<std::string> out;
  std::map<std::string, std::vector<const Device*>> bands;
  for (auto& d : cell.devices) bands[d.band].push_back(&d);
  for (auto& [band, devices] : bands) {
    std::vector<const Device*> order = devices;
    std::sort(order.begin(), order.end(), [&](auto* a, auto* b) { return s.start.at(a->name) < s.start.at(b->name); });
    int strips = 1;
    for (size_t k = 0; k + 1 < order.size(); ++k)
      strips += s.start.at(order[k + 1]->name) != s.start.at(order[k]->name) + g.device_columns(*order[k]);
    int least = least_strips(devices);
    if (strips < least)
      out.push_back("strips:" + band + ": " + std::to_string(strips) + " strips, under the lemma's " + std::to_string(least));
  }
  for (int ch = 0; ch < 2; ++ch)
    for (auto& [x, count] : channel_density(cell, g, s, ch))
      if (count > g.tracks)
        out.push_back("density:" + std::to_string(ch) + ": " + std::to_string(count) + " nets meet columns " +
                      std::to_string(x) + " to " + std::to_string(x + g.segment_gap - 1) + " with " +
                      std::to_string(g.tracks) + " tracks");
  return out;
}

int band_columns(const std::vector<const Device*>& band, const Geometry& g) {
  if (band.empty()) return 0;
  int columns = 1;
  for (auto* d : band) columns += g.device_columns(*d);
  return columns + 2 * (least_strips(band) - 1);
}

int lower_bound_sites(const Cell& cell, const Geometry& g) {
  std::map<std::string, std::vector<const Device*>> bands;
  for (auto& d : cell.devices) bands[d.band].push_back(&d);

  int p_start = 0;
  int last = 0;
  if (bands.count("vddl")) {
    int island_end = g.island_start + band_columns(bands["vddl"], g) - 1;
    p_start = island_end + g.island_gap;
    last = std::max(last, island_end);
  }
  for (auto& [name, devices] : bands) {
    if (name == "vddl") continue;
    int start = name[0] == 'p' ? p_start : 0;
    last = std::max(last, start + band_columns(devices, g) - 1);
  }
  int sites = 1;
  while (g.last_column(sites) < last) ++sites;
  return sites;
}

}  // namespace daxlate

namespace daxlate {

std::vector<StackNet> stack_nets(const Cell& cell) {
  struct Use {
    const Device* device;
    int terminal;
  };
  std::map<std::string, std::vector<Use>> diffusion;
  std::set<std::string> gates(cell.ports.begin(), cell.ports.end());
  for (auto& d : cell.devices) {
    gates.insert(d.gate);
    for (int j = 0; j <= d.fingers; ++j) diffusion[j % 2 ? d.drain : d.source].push_back({&d, j});
  }

  std::vector<StackNet> out;
  for (auto& [net, uses] : diffusion) {
    if (is_power(net) || gates.count(net) || uses.size() != 2) continue;
    auto& a = uses[0];
    auto& b = uses[1];
    bool ends = (a.terminal == 0 || a.terminal == a.device->fingers) &&
                (b.terminal == 0 || b.terminal == b.device->fingers);
    if (a.device == b.device || !ends || a.device->band != b.device->band ||
        a.device->finger_width != b.device->finger_width)
      continue;
    out.push_back({net, {a.device->name, b.device->name}, {a.terminal, b.terminal}});
  }
  return out;
}

std::vector<StrapNet> strap_nets(const Cell& cell) {
  std::set<std::string> excluded(cell.ports.begin(), cell.ports.end());
  for (auto& d : cell.devices) excluded.insert(d.gate);
  for (auto& stack : stack_nets(cell)) excluded.insert(stack.net);

  std::map<std::string, StrapNet> found;
  std::set<std::string> spread;
  for (auto& d : cell.devices)
    for (int j = 0; j <= d.fingers; ++j) {
      std::string net = j % 2 ? d.drain : d.source;
      if (is_power(net) || excluded.count(net)) continue;
      auto [it, fresh] = found.emplace(net, StrapNet{net, d.band, {}});
      if (!fresh && it->second.band != d.band) spread.insert(net);
      it->second.terminals.push_back({d.name, j});
    }

  std::vector<StrapNet> out;
  for (auto& [net, strap] : found)
    if (!spread.count(net) && strap.terminals.size() >= 2 && strap.band != "vddl") out.push_back(strap);
  return out;
}

}  // namespace daxlate
