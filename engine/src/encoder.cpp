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
  vddl_strap_end_ = context_.int_const("vddl_strap_end");
  solver_.add(vddl_strap_end_ >= geometry.pin_column);
  if (bands.count("vddl")) encode_band("vddl", bands["vddl"]);
  for (auto& [name, devices] : bands)
    if (name != "vddl") encode_band(name, devices);
  encode_stacks();
  encode_straps();
  encode_routing();
  for (int ch = 0; ch < 2; ++ch) encode_poly(ch);
}

z3::expr Encoder::column_of(const Device& d, int terminal) const {
  const z3::expr& s = starts_.at(d.name);
  const z3::expr& f = flips_.at(d.name);
  int pitch = geometry_.finger_columns(d);
  return z3::ite(f, s + pitch * (d.fingers - terminal), s + pitch * terminal);
}

z3::expr Encoder::diffusion_column(const std::string& device, int terminal) const {
  return column_of(*device_by_name_.at(device), terminal);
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
      w = z3::ite(in_slot[d][k], c.int_val(geometry_.device_columns(dev)), w);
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

  // One VDDL terminal sits under the VDDL pin, and a Metal2 strap from the
  // pin reaches every other one.
  if (band == "vddl") {
    z3::expr on_pin = c.bool_val(false);
    for (auto* dev : devices)
      for (int j = 0; j <= dev->fingers; ++j) {
        std::string net = j % 2 ? dev->drain : dev->source;
        if (net != "VDDL") continue;
        z3::expr column = column_of(*dev, j);
        on_pin = on_pin || column == geometry_.pin_column;
        solver_.add(column >= geometry_.pin_column && column <= vddl_strap_end_);
      }
    solver_.add(on_pin);
  }
}

// The two devices of a stack net share its column.
void Encoder::encode_stacks() {
  for (auto& stack : stack_nets(cell_)) {
    const Device& a = *device_by_name_.at(stack.devices[0]);
    const Device& b = *device_by_name_.at(stack.devices[1]);
    solver_.add(column_of(a, stack.terminals[0]) == column_of(b, stack.terminals[1]));
    stacked_.insert(a.name + "#" + std::to_string(stack.terminals[0]));
    stacked_.insert(b.name + "#" + std::to_string(stack.terminals[1]));
  }
}

// A strap net's columns lie between its two end columns, and straps in one
// band keep strap_gap between their ends. Straps keep clear of the VDDL pin
// here, and of Metal2 crossings where those are encoded.
void Encoder::encode_straps() {
  auto& c = context_;
  const auto& g = geometry_;
  for (auto& strap : strap_nets(cell_)) {
    z3::expr left = c.int_const(("strap_left_" + strap.net).c_str());
    z3::expr right = c.int_const(("strap_right_" + strap.net).c_str());
    for (auto& [device, j] : strap.terminals) {
      z3::expr column = column_of(*device_by_name_.at(device), j);
      solver_.add(left <= column && column <= right);
      strapped_.insert(device + "#" + std::to_string(j));
    }
    solver_.add(right < g.pin_column - g.strap_keepout || left > g.pin_column + g.strap_keepout);
    for (auto& other : straps_)
      if (other.band == strap.band)
        solver_.add(right + g.strap_gap <= other.left || other.right + g.strap_gap <= left);
    straps_.push_back({strap.net, strap.band, left, right});
  }
}

void Encoder::encode_routing() {
  auto& c = context_;
  const auto& g = geometry_;

  // Pins: every signal diffusion terminal that is not a stack column, and one
  // contact for each device's gate. The contact serves all fingers through a
  // poly bar on the track, and may sit on any column of the device, which
  // takes a poly jog at the two ends.
  for (auto& d : cell_.devices) {
    auto& band = g.bands.at(d.band);
    for (int j = 0; j <= d.fingers; ++j) {
      std::string net = j % 2 ? d.drain : d.source;
      std::string key = d.name + "#" + std::to_string(j);
      if (is_power(net) || stacked_.count(key) || strapped_.count(key)) continue;
      pins_.push_back({net, band.channel, band.side, false, column_of(d, j), d.name});
    }
    const z3::expr& s = starts_.at(d.name);
    z3::expr contact = c.int_const(("contact_" + d.name).c_str());
    solver_.add(contact >= s && contact <= s + g.device_columns(d));
    contacts_.emplace(d.name, contact);
    pins_.push_back({d.gate, band.channel, band.side, true, contact, d.name});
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
      if (!diffusion_in[ch].count(net)) solver_.add(r - l >= g.area_columns);
    }

  for (auto& p : pins_) {
    solver_.add(lefts_[p.channel].at(p.net) <= p.column);
    solver_.add(p.column <= rights_[p.channel].at(p.net));
  }

  // Metal2 columns for nets in both channels. A via's Metal1 pad stands past
  // the segment, so a stub of its own net one column away would leave a notch.
  for (auto& net : nets[0]) {
    if (!nets[1].count(net)) continue;
    z3::expr m = c.int_const(("metal2_" + net).c_str());
    solver_.add(m >= 0 && m <= last_column_);
    solver_.add(m - g.pin_column > g.metal2_keepout || g.pin_column - m > g.metal2_keepout);
    for (int ch = 0; ch < 2; ++ch) solver_.add(lefts_[ch].at(net) <= m && m <= rights_[ch].at(net));
    for (auto& [other, column] : crossing_) solver_.add(m - column >= g.metal2_gap || column - m >= g.metal2_gap);
    solver_.add(m < g.pin_column || m >= vddl_strap_end_ + g.strap_crossing || vddl_strap_end_ == g.pin_column);
    for (auto& strap : straps_)
      if (g.bands.at(strap.band).kind == 'p')
        solver_.add(m <= strap.left - g.strap_crossing || m >= strap.right + g.strap_crossing);
    for (auto& p : pins_)
      if (!p.gate && p.net == net) solver_.add(m - p.column != 1 && p.column - m != 1);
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
        solver_.add(z3::implies(ta == tb, ra + g.segment_gap <= lb || rb + g.segment_gap <= la));
      }

    // diffusion stubs keep clear of other nets' segments on the tracks they pass
    for (auto& p : pins_) {
      if (p.channel != ch || p.gate) continue;
      auto& ta = tracks_[ch].at(p.net);
      for (auto& other : list) {
        if (other == p.net) continue;
        auto& tb = tracks_[ch].at(other);
        z3::expr passed = p.side == Side::lower ? tb < ta : tb > ta;
        solver_.add(z3::implies(passed, rights_[ch].at(other) <= p.column - g.stub_gap ||
                                            lefts_[ch].at(other) >= p.column + g.stub_gap));
      }
    }

    // gate contacts of one net coincide or keep Cnt_b
    for (size_t a = 0; a < pins_.size(); ++a)
      for (size_t b = a + 1; b < pins_.size(); ++b) {
        auto &p = pins_[a], &q = pins_[b];
        if (p.channel != ch || q.channel != ch || !p.gate || !q.gate || p.net != q.net) continue;
        solver_.add(p.column == q.column || p.column - q.column >= g.contact_gap ||
                    q.column - p.column >= g.contact_gap);
      }

    // stubs of one column from facing bands
    for (auto& low : pins_) {
      if (low.channel != ch || low.side != Side::lower || low.gate) continue;
      for (auto& high : pins_) {
        if (high.channel != ch || high.side != Side::upper || high.gate || high.net == low.net) continue;
        auto& tl = tracks_[ch].at(low.net);
        auto& th = tracks_[ch].at(high.net);
        solver_.add(z3::implies(low.column == high.column, th >= tl + g.stub_tracks));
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

  // The router lands a Via1 with a Metal2 pad on a pin's landing spot, so
  // every spot keeps the pad, Mn_b and half a Metal2 column in x from the
  // VDDL pin and from any crossing of another net whose Metal2 comes within
  // the pad's half length and Mn_b of the pin's track in y.
  // A crossing's Metal2 ends V1_c1 past its via, as the pad does.
  int clear_x = g.landing_pad[0] + g.m2_space + g.m2_width / 2;
  int clear_vddl = g.landing_pad[0] + g.m2_space + g.vddl_pin_width / 2;
  int reach_y = g.landing_pad[1] + g.m2_space + g.via / 2 + g.via_m2_endcap;
  auto spot_x = [&](const z3::expr& spot) { return g.site_width * spot; };
  auto apart = [&](const z3::expr& a, const z3::expr& b, int clear) { return a - b >= clear || b - a >= clear; };
  for (auto& [port, k] : pin_spot_) {
    for (auto spot : {k, k + 1}) {
      solver_.add(apart(spot_x(spot), c.int_val(g.vddl_pin_x), clear_vddl));
      for (auto& [net, m] : crossing_) {
        if (net == port) continue;
        for (int ch = 0; ch < 2; ++ch) {
          if (!tracks_[ch].count(port)) continue;
          const z3::expr& tp = tracks_[ch].at(port);
          const z3::expr& tn = tracks_[ch].at(net);
          z3::expr near = ch == 0 ? (tn - tp) * g.track_pitch < reach_y : (tp - tn) * g.track_pitch < reach_y;
          solver_.add(z3::implies(pin_channel_.at(port) == ch && near, apart(spot_x(spot), g.x(0) + g.half_pitch * m, clear_x)));
        }
      }
    }
  }

  // pins on the floorplan's left side come before those on its right
  for (auto& [left_port, left_side] : cell_.pin_sides)
    for (auto& [right_port, right_side] : cell_.pin_sides)
      if (left_side == "left" && right_side == "right" && pin_spot_.count(left_port) && pin_spot_.count(right_port))
        solver_.add(pin_spot_.at(left_port) < pin_spot_.at(right_port));
}

// Poly in a channel. Each device's gate poly runs from its fingers to the
// track of its gate net, where a bar joins the fingers and the contact. Seen
// from the channel, a device's poly is its span of columns, from the first
// gate to the last, or to the diffusion end column where the contact jogs.
// Poly of one net either overlaps or keeps Gat_b, just as poly of two nets.
void Encoder::encode_poly(int channel) {
  const auto& g = geometry_;
  struct Span {
    const Device* device;
    Side side;
    z3::expr left, right, start, end, contact;
  };
  std::vector<Span> spans;
  for (auto& d : cell_.devices) {
    auto& band = g.bands.at(d.band);
    if (band.channel != channel) continue;
    const z3::expr& s = starts_.at(d.name);
    z3::expr e = s + g.device_columns(d);
    const z3::expr& k = contacts_.at(d.name);
    spans.push_back({&d, band.side, z3::ite(k == s, s, s + 1), z3::ite(k == e, e, e - 1), s, e, k});
  }

  for (size_t a = 0; a < spans.size(); ++a)
    for (size_t b = 0; b < spans.size(); ++b) {
      if (a == b) continue;
      auto &A = spans[a], &B = spans[b];
      auto& ta = tracks_[channel].at(A.device->gate);
      auto& tb = tracks_[channel].at(B.device->gate);
      bool same_net = A.device->gate == B.device->gate;

      // facing bands, lower A and upper B
      if (A.side == Side::lower && B.side == Side::upper) {
        z3::expr apart = B.left - A.right >= g.poly_gap || A.left - B.right >= g.poly_gap;
        if (same_net)
          solver_.add(apart || (B.left <= A.right && A.left <= B.right));
        else
          solver_.add(apart || tb >= ta + g.poly_tracks);
      }

      // One band: a contact jogged onto the column that B starts or ends on
      // stands beside B's first or last gate. B's poly must stop poly_tracks
      // short of A's track, unless B's contact sits on that column too.
      if (A.side == B.side && A.device->band == B.device->band) {
        z3::expr far = A.side == Side::lower ? ta - tb >= g.poly_tracks : tb - ta >= g.poly_tracks;
        z3::expr right = A.contact == A.end && B.start == A.end;
        z3::expr left = A.contact == A.start && B.end == A.start;
        z3::expr merged = same_net ? B.contact == A.contact : context_.bool_val(false);
        solver_.add(z3::implies(right || left, far || merged));
      }
    }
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
    int col = value(p.column);
    if (p.gate) s.contact[p.device] = col;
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
      bool keep = (s.pin_channel.count(net) && s.pin_channel[net] == ch) || !diffusion_in[ch].count(net);
      if (!keep) {
        r.left = sp.first;
        r.right = sp.second;
      }
      s.routes[ch][net] = r;
    }
  return s;
}

}  // namespace daxlate
