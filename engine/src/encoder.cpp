#include <algorithm>

#include "placer.h"

namespace daxlate {

const char* result_name(Result r) {
  switch (r) {
    case Result::sat: return "sat";
    case Result::unsat: return "unsat";
    default: return "unknown";
  }
}

namespace {

z3::expr sum(z3::context& c, const std::vector<z3::expr>& terms) {
  z3::expr total = c.int_val(0);
  for (auto& t : terms) total = total + t;
  return total;
}

z3::expr exactly_one(z3::context& c, const std::vector<z3::expr>& flags) {
  std::vector<z3::expr> ones;
  for (auto& f : flags) ones.push_back(z3::ite(f, c.int_val(1), c.int_val(0)));
  return sum(c, ones) == 1;
}

bool identical(const Device& a, const Device& b) {
  auto ends = [](const Device& d) { return std::minmax(d.source, d.drain); };
  return a.band == b.band && a.kind == b.kind && a.total_width == b.total_width &&
         a.length == b.length && a.fingers == b.fingers && a.gate == b.gate && ends(a) == ends(b);
}

}  // namespace

Encoder::Encoder(const Cell& cell, const Geometry& geometry, int sites, unsigned seed,
                 unsigned rlimit)
    : cell_(cell), geometry_(geometry), sites_(sites), last_column_(geometry.last_column(sites)),
      solver_(context_) {
  z3::params p(context_);
  p.set("random_seed", seed);
  p.set("rlimit", rlimit);
  solver_.set(p);

  std::map<std::string, std::vector<const Device*>> bands;
  for (auto& d : cell.devices) {
    bands[d.band].push_back(&d);
    device_by_name_[d.name] = &d;
  }
  if (bands.count("vddl")) encode_band("vddl", bands["vddl"]);
  for (auto& [name, devices] : bands)
    if (name != "vddl") encode_band(name, devices);
  encode_routing();
}

z3::expr Encoder::column_of(const Device& d, int index) const {
  const z3::expr& s = starts_.at(d.name);
  const z3::expr& f = flips_.at(d.name);
  return z3::ite(f, s + 2 * (d.fingers - index), s + 2 * index);
}

void Encoder::encode_band(const std::string& band, const std::vector<const Device*>& devices) {
  auto& c = context_;
  int n = static_cast<int>(devices.size());
  std::map<std::string, int> net_id;
  auto id = [&](const std::string& net) { return net_id.emplace(net, static_cast<int>(net_id.size()) + 1).first->second; };

  int start_min = 0;
  if (band == "vddl") start_min = geometry_.island_start;
  if (band[0] == 'p' && band_end_.count("vddl")) start_min = -1;

  // devices and slots
  std::vector<std::vector<z3::expr>> in_slot(n);
  for (int d = 0; d < n; ++d) {
    const Device& dev = *devices[d];
    starts_.emplace(dev.name, c.int_const(("start_" + dev.name).c_str()));
    flips_.emplace(dev.name, c.bool_const(("flip_" + dev.name).c_str()));
    if (dev.fingers % 2 == 0 || dev.source == dev.drain) solver_.add(!flips_.at(dev.name));
    for (int k = 0; k < n; ++k)
      in_slot[d].push_back(c.bool_const((band + "_slot" + std::to_string(k) + "_" + dev.name).c_str()));
    solver_.add(exactly_one(c, in_slot[d]));
  }

  std::vector<z3::expr> slot_start, width, finger, left_net, right_net;
  for (int k = 0; k < n; ++k) {
    std::vector<z3::expr> here;
    z3::expr w = c.int_val(0), fw = c.int_val(0), ln = c.int_val(0), rn = c.int_val(0);
    for (int d = 0; d < n; ++d) {
      const Device& dev = *devices[d];
      here.push_back(in_slot[d][k]);
      std::string right = dev.fingers % 2 ? dev.drain : dev.source;
      const z3::expr& f = flips_.at(dev.name);
      w = z3::ite(in_slot[d][k], c.int_val(2 * dev.fingers), w);
      fw = z3::ite(in_slot[d][k], c.int_val(dev.finger_width), fw);
      ln = z3::ite(in_slot[d][k], z3::ite(f, c.int_val(id(right)), c.int_val(id(dev.source))), ln);
      rn = z3::ite(in_slot[d][k], z3::ite(f, c.int_val(id(dev.source)), c.int_val(id(right))), rn);
    }
    solver_.add(exactly_one(c, here));
    z3::expr half = c.int_const((band + "_half" + std::to_string(k)).c_str());
    slot_start.push_back(2 * half);
    width.push_back(w);
    finger.push_back(fw);
    left_net.push_back(ln);
    right_net.push_back(rn);
    for (int d = 0; d < n; ++d)
      solver_.add(z3::implies(in_slot[d][k], starts_.at(devices[d]->name) == slot_start[k]));
  }

  // ordered slots, shared or broken diffusion between neighbours
  if (start_min >= 0)
    solver_.add(slot_start[0] >= start_min);
  else
    solver_.add(slot_start[0] >= band_end_.at("vddl") + geometry_.island_gap);
  std::vector<z3::expr> shares;
  for (int k = 0; k + 1 < n; ++k) {
    z3::expr share = c.bool_const((band + "_share" + std::to_string(k)).c_str());
    solver_.add(z3::implies(share, slot_start[k + 1] == slot_start[k] + width[k] &&
                                       right_net[k] == left_net[k + 1] && finger[k] == finger[k + 1]));
    solver_.add(z3::implies(!share, slot_start[k + 1] >= slot_start[k] + width[k] + 2));
    shares.push_back(z3::ite(share, c.int_val(1), c.int_val(0)));
  }
  z3::expr end = slot_start[n - 1] + width[n - 1];
  solver_.add(end <= last_column_);
  band_end_.emplace(band, end);

  // strip lemma
  if (!shares.empty()) solver_.add(sum(c, shares) <= n - least_strips(devices));

  // identical devices in a fixed order
  for (int a = 0; a < n; ++a)
    for (int b = a + 1; b < n; ++b)
      if (identical(*devices[a], *devices[b]))
        solver_.add(starts_.at(devices[a]->name) < starts_.at(devices[b]->name));

  // VDDL terminals sit under the VDDL pin
  if (band == "vddl")
    for (auto* dev : devices)
      for (int j = 0; j <= dev->fingers; ++j) {
        std::string net = j % 2 ? dev->drain : dev->source;
        if (net == "VDDL") solver_.add(column_of(*dev, j) == geometry_.pin_column);
      }
}

void Encoder::encode_routing() {
  auto& c = context_;
  const auto& g = geometry_;

  // pins of every signal terminal
  for (auto& d : cell_.devices) {
    auto& band = g.bands.at(d.band);
    for (int j = 0; j <= d.fingers; ++j) {
      std::string net = j % 2 ? d.drain : d.source;
      if (is_power(net)) continue;
      pins_.push_back({net, band.channel, band.side, false, column_of(d, j), column_of(d, j), d.name, j, true});
    }
    // One contact serves all fingers, which a poly bar on the track joins. It
    // may sit one column outside the fingers, with a poly jog.
    const z3::expr& s = starts_.at(d.name);
    z3::expr contact = c.int_const(("contact_" + d.name).c_str());
    solver_.add(contact >= s && contact <= s + 2 * d.fingers);
    contacts_.emplace(d.name, contact);
    for (int i = 0; i < d.fingers; ++i) {
      z3::expr gate = s + 2 * i + 1;
      pins_.push_back({d.gate, band.channel, band.side, true, gate, i == 0 ? contact : gate, d.name, i, i == 0});
    }
  }

  std::set<std::string> nets[2];
  std::set<std::string> diffusion_in[2];
  for (auto& p : pins_) {
    nets[p.channel].insert(p.net);
    if (!p.gate) diffusion_in[p.channel].insert(p.net);
  }

  for (int ch = 0; ch < 2; ++ch)
    for (auto& net : nets[ch]) {
      std::string tag = net + "_" + std::to_string(ch);
      tracks_[ch].emplace(net, c.int_const(("track_" + tag).c_str()));
      lefts_[ch].emplace(net, c.int_const(("left_" + tag).c_str()));
      rights_[ch].emplace(net, c.int_const(("right_" + tag).c_str()));
      auto& t = tracks_[ch].at(net);
      auto& l = lefts_[ch].at(net);
      auto& r = rights_[ch].at(net);
      solver_.add(t >= 0 && t < g.tracks && l >= 0 && r <= last_column_ && l <= r);
      // a piece of Metal1 with no diffusion strip in it needs length for M1_d
      if (!diffusion_in[ch].count(net)) solver_.add(r - l >= 2);
    }

  for (auto& p : pins_) {
    if (!p.routed) continue;
    solver_.add(lefts_[p.channel].at(p.net) <= p.contact);
    solver_.add(p.contact <= rights_[p.channel].at(p.net));
  }

  // Metal2 columns for nets in both channels
  for (auto& net : nets[0]) {
    if (!nets[1].count(net)) continue;
    z3::expr m = c.int_const(("metal2_" + net).c_str());
    solver_.add(m >= 0 && m <= last_column_);
    solver_.add(m - g.pin_column > g.metal2_keepout || g.pin_column - m > g.metal2_keepout);
    for (int ch = 0; ch < 2; ++ch) solver_.add(lefts_[ch].at(net) <= m && m <= rights_[ch].at(net));
    for (auto& [other, column] : crossing_) solver_.add(m - column >= 2 || column - m >= 2);
    crossing_.emplace(net, m);
  }

  for (int ch = 0; ch < 2; ++ch) {
    std::vector<std::string> list(nets[ch].begin(), nets[ch].end());

    // one track, segments apart
    for (size_t a = 0; a < list.size(); ++a)
      for (size_t b = a + 1; b < list.size(); ++b) {
        auto &ta = tracks_[ch].at(list[a]), &tb = tracks_[ch].at(list[b]);
        auto &la = lefts_[ch].at(list[a]), &ra = rights_[ch].at(list[a]);
        auto &lb = lefts_[ch].at(list[b]), &rb = rights_[ch].at(list[b]);
        solver_.add(z3::implies(ta == tb, ra + 2 <= lb || rb + 2 <= la));
      }

    // diffusion stubs cross no other net's segment
    for (auto& p : pins_) {
      if (p.channel != ch || p.gate) continue;
      auto& ta = tracks_[ch].at(p.net);
      for (auto& other : list) {
        if (other == p.net) continue;
        auto& tb = tracks_[ch].at(other);
        z3::expr passed = p.side == Side::lower ? tb < ta : tb > ta;
        solver_.add(z3::implies(passed, rights_[ch].at(other) <= p.column - 2 ||
                                            lefts_[ch].at(other) >= p.column + 2));
      }
    }

    // contacts of one net on one track coincide or keep Cnt_b
    for (size_t a = 0; a < pins_.size(); ++a)
      for (size_t b = a + 1; b < pins_.size(); ++b) {
        auto &p = pins_[a], &q = pins_[b];
        if (p.channel != ch || q.channel != ch || !p.gate || !q.gate || !p.routed || !q.routed) continue;
        if (p.net != q.net) continue;
        solver_.add(p.contact - q.contact != 1 && q.contact - p.contact != 1);
      }

    // a jogged poly pad keeps Gat_b from the next gate's poly on its side
    for (auto& p : pins_) {
      if (p.channel != ch || !p.gate || !p.routed) continue;
      auto& tp = tracks_[ch].at(p.net);
      const Device& d = *device_by_name_.at(p.device);
      const z3::expr& s = starts_.at(p.device);
      for (auto& q : pins_) {
        if (q.channel != ch || !q.gate || q.net == p.net) continue;
        auto& tq = tracks_[ch].at(q.net);
        z3::expr present = q.side == Side::lower ? tp <= tq : tp >= tq;
        solver_.add(z3::implies(p.contact == s && q.column == s - 1, !present));
        solver_.add(z3::implies(p.contact == s + 2 * d.fingers && q.column == s + 2 * d.fingers + 1, !present));
      }
    }

    // vertical constraints between the two bands, conditional on placement
    for (auto& low : pins_) {
      if (low.channel != ch || low.side != Side::lower) continue;
      for (auto& high : pins_) {
        if (high.channel != ch || high.side != Side::upper || high.gate != low.gate) continue;
        if (high.net == low.net) continue;
        auto& tl = tracks_[ch].at(low.net);
        auto& th = tracks_[ch].at(high.net);
        int apart = low.gate ? 2 : 1;
        solver_.add(z3::implies(low.column == high.column, th >= tl + apart));
      }
    }
  }

  // signal pins cover two Via1 landing spots on the Metal2 grid
  for (auto& port : cell_.ports) {
    if (is_power(port)) continue;
    std::vector<int> channels;
    for (int ch = 0; ch < 2; ++ch)
      if (nets[ch].count(port)) channels.push_back(ch);
    if (channels.empty()) throw InputError(cell_.name + ": port " + port + " reaches no device");
    z3::expr chosen = c.int_const(("pin_channel_" + port).c_str());
    z3::expr k = c.int_const(("pin_spot_" + port).c_str());
    std::vector<z3::expr> options;
    for (int ch : channels) {
      int site = g.site_width, half = g.m1_width / 2;
      z3::expr left_x = g.origin + g.half_pitch * lefts_[ch].at(port) - half;
      z3::expr right_x = g.origin + g.half_pitch * rights_[ch].at(port) + half;
      options.push_back(chosen == ch && site * k - g.pin_spot >= left_x &&
                        site * (k + 1) + g.pin_spot <= right_x);
    }
    z3::expr any = c.bool_val(false);
    for (auto& o : options) any = any || o;
    solver_.add(any);
    pin_channel_.emplace(port, chosen);
    pin_spot_.emplace(port, k);
  }

  // pins on the floorplan's left side come before those on its right
  for (auto& [left_port, left_side] : cell_.pin_sides)
    for (auto& [right_port, right_side] : cell_.pin_sides)
      if (left_side == "left" && right_side == "right" && pin_spot_.count(left_port) && pin_spot_.count(right_port))
        solver_.add(pin_spot_.at(left_port) < pin_spot_.at(right_port));
}

Result Encoder::check() {
  z3::check_result r = solver_.check();
  auto stats = solver_.statistics();
  for (unsigned i = 0; i < stats.size(); ++i)
    if (stats.key(i) == "rlimit count")
      rlimit_used_ = stats.is_uint(i) ? stats.uint_value(i) : static_cast<unsigned long long>(stats.double_value(i));
  if (r == z3::sat) {
    model_ = solver_.get_model();
    return Result::sat;
  }
  return r == z3::unsat ? Result::unsat : Result::unknown;
}

bool Encoder::routes(const std::string& net, int channel) const { return tracks_[channel].count(net) > 0; }
z3::expr Encoder::start(const std::string& d) const { return starts_.at(d); }
z3::expr Encoder::flip(const std::string& d) const { return flips_.at(d); }
z3::expr Encoder::track(const std::string& n, int ch) const { return tracks_[ch].at(n); }
z3::expr Encoder::left(const std::string& n, int ch) const { return lefts_[ch].at(n); }
z3::expr Encoder::right(const std::string& n, int ch) const { return rights_[ch].at(n); }

Solution Encoder::solution() const {
  if (!model_) throw std::logic_error("no model");
  auto& m = *model_;
  auto value = [&](const z3::expr& e) { return m.eval(e, true).get_numeral_int(); };

  Solution s;
  s.sites = sites_;
  for (auto& d : cell_.devices) {
    s.start[d.name] = value(starts_.at(d.name));
    s.mirror[d.name] = m.eval(flips_.at(d.name), true).is_true();
  }
  for (auto& [net, column] : crossing_) s.crossings[net] = value(column);
  for (auto& [net, ch] : pin_channel_) s.pin_channel[net] = value(ch);

  // shrink each segment to its pins, where no rule needs the solver's length
  std::map<std::string, std::pair<int, int>> span[2];
  std::set<std::string> diffusion_in[2];
  for (auto& p : pins_) {
    if (!p.routed) continue;
    if (p.gate) s.contact[p.device] = value(p.contact);
    int col = value(p.contact);
    auto it = span[p.channel].find(p.net);
    if (it == span[p.channel].end())
      span[p.channel][p.net] = {col, col};
    else
      it->second = {std::min(it->second.first, col), std::max(it->second.second, col)};
    if (!p.gate) diffusion_in[p.channel].insert(p.net);
  }
  for (auto& [net, col] : s.crossings)
    for (int ch = 0; ch < 2; ++ch) {
      auto& sp = span[ch][net];
      sp = {std::min(sp.first, col), std::max(sp.second, col)};
    }
  for (int ch = 0; ch < 2; ++ch)
    for (auto& [net, t] : tracks_[ch]) {
      NetRoute r{value(t), value(lefts_[ch].at(net)), value(rights_[ch].at(net))};
      auto sp = span[ch][net];
      bool keep = (s.pin_channel.count(net) && s.pin_channel[net] == ch) ||
                  (!diffusion_in[ch].count(net) && sp.second - sp.first < 2);
      if (!keep) {
        r.left = sp.first;
        r.right = sp.second;
      }
      s.routes[ch][net] = r;
    }
  return s;
}

}  // namespace daxlate
