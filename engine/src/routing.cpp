// Channel routing, encoded in the same problem as the placement. Each net
// takes a track in every channel that it touches, or two tracks joined by a
// Metal1 dogleg at a column free of its own pins. A signal diffusion column
// reaches its net's track by a Metal1 stub, which blocks the tracks that it
// passes, or by a Metal2 stub, which blocks none but costs the router tracks.
#include <algorithm>

#include "placer.h"

namespace daxlate {

namespace {

z3::expr any_of(z3::context& c, const std::vector<z3::expr>& terms) {
  z3::expr out = c.bool_val(false);
  for (auto& t : terms) out = out || t;
  return out;
}

z3::expr apart(const z3::expr& a, const z3::expr& b, int gap) { return a - b >= gap || b - a >= gap; }

}  // namespace

// Pins: every signal diffusion terminal that is not a stack or strap column,
// and one contact for each device's gate. The contact serves all fingers
// through a poly bar on the track, and may sit on any column of the device,
// which takes a poly jog at the two ends. A tied gate's contact sits on a
// supply column of its own device, and a Metal1 stub from that column, a pin
// of the tie's net, joins it to the PCell's strip and so to the rail.
void Encoder::collect_pins() {
  auto& c = context_;
  const auto& g = geometry_;
  for (auto& d : cell_.devices) {
    auto& band = g.bands.at(d.band);
    for (int j = 0; j <= d.fingers; ++j) {
      std::string net = j % 2 ? d.drain : d.source;
      std::string key = d.name + "#" + std::to_string(j);
      if (is_power(net) || stacked_.count(key) || strapped_.count(key)) continue;
      z3::expr metal2 = c.bool_val(false);
      if (mode_ == Mode::full) {
        metal2 = c.bool_const(("metal2_" + key).c_str());
        metal2_.emplace(key, metal2);
      }
      pins_.push_back({net, band.channel, band.side, false, column_of(d, j), d.name, j, metal2});
    }
    const z3::expr& s = starts_.at(d.name);
    z3::expr contact = c.int_const(("contact_" + d.name).c_str());
    solver_.add(contact >= s && contact <= s + g.device_columns(d));
    contacts_.emplace(d.name, contact);
    std::string gate = gate_route(d);
    pins_.push_back({gate, band.channel, band.side, true, contact, d.name, -1, c.bool_val(false)});
    if (!is_tie(gate)) continue;
    z3::expr on_supply = c.bool_val(false);
    for (int j = 0; j <= d.fingers; ++j)
      if ((j % 2 ? d.drain : d.source) == d.gate) on_supply = on_supply || contact == column_of(d, j);
    solver_.add(on_supply);
    pins_.push_back({gate, band.channel, band.side, false, contact, d.name, -1, c.bool_val(false)});
  }
  for (auto& p : pins_) {
    nets_[p.channel].insert(p.net);
    if (!p.gate) diffusion_in_[p.channel].insert(p.net);
  }
}

z3::expr Encoder::track_at(const std::string& net, int channel, const z3::expr& column) const {
  const z3::expr& t = tracks_[channel].at(net);
  auto dog = doglegs_[channel].find(net);
  if (dog == doglegs_[channel].end()) return t;
  return z3::ite(column > dog->second, tracks_after_[channel].at(net), t);
}

std::vector<Encoder::Piece> Encoder::pieces(const std::string& net, int channel) const {
  const z3::expr& t = tracks_[channel].at(net);
  const z3::expr& l = lefts_[channel].at(net);
  const z3::expr& r = rights_[channel].at(net);
  auto dog = doglegs_[channel].find(net);
  if (dog == doglegs_[channel].end()) return {{t, l, r}};
  return {{t, l, dog->second}, {tracks_after_[channel].at(net), dog->second, r}};
}

// The relaxation keeps only each net's span over its pins, its crossing
// column and the least lengths that the full problem also asks for.
void Encoder::encode_spans() {
  auto& c = context_;
  const auto& g = geometry_;
  for (int ch = 0; ch < 2; ++ch)
    for (auto& net : nets_[ch]) {
      std::string tag = net + "_" + std::to_string(ch);
      z3::expr l = c.int_const(("left_" + tag).c_str());
      z3::expr r = c.int_const(("right_" + tag).c_str());
      solver_.add(l >= 0 && r <= limit_ && l <= r);
      if (!diffusion_in_[ch].count(net)) solver_.add(r - l >= g.area_columns);
      if (is_tie(net)) solver_.add(l == r);
      lefts_[ch].emplace(net, l);
      rights_[ch].emplace(net, r);
    }
  for (auto& p : pins_) {
    solver_.add(lefts_[p.channel].at(p.net) <= p.column);
    solver_.add(p.column <= rights_[p.channel].at(p.net));
  }
  for (auto& net : nets_[0]) {
    if (!nets_[1].count(net)) continue;
    z3::expr m = c.int_const(("metal2_" + net).c_str());
    solver_.add(m >= 0 && m <= limit_);
    solver_.add(m - g.pin_column > g.metal2_keepout || g.pin_column - m > g.metal2_keepout);
    for (int ch = 0; ch < 2; ++ch) solver_.add(lefts_[ch].at(net) <= m && m <= rights_[ch].at(net));
    crossing_.emplace(net, m);
  }

  // a signal pin's segment covers two landing spots a site apart
  int least = (g.site_width + 2 * g.pin_spot - g.m1_width + g.half_pitch - 1) / g.half_pitch;
  for (auto& port : cell_.ports) {
    if (is_power(port)) continue;
    std::vector<z3::expr> options;
    for (int ch = 0; ch < 2; ++ch)
      if (nets_[ch].count(port)) options.push_back(rights_[ch].at(port) - lefts_[ch].at(port) >= least);
    if (options.empty()) throw InputError(cell_.name + ": port " + port + " reaches no device");
    solver_.add(any_of(c, options));
  }
}

void Encoder::encode_routing() {
  auto& c = context_;
  const auto& g = geometry_;
  std::set<std::string> ports(cell_.ports.begin(), cell_.ports.end());

  // tracks, spans and doglegs
  for (int ch = 0; ch < 2; ++ch)
    for (auto& net : nets_[ch]) {
      std::string tag = net + "_" + std::to_string(ch);
      z3::expr t = c.int_const(("track_" + tag).c_str());
      z3::expr l = c.int_const(("left_" + tag).c_str());
      z3::expr r = c.int_const(("right_" + tag).c_str());
      solver_.add(t >= 0 && t < g.tracks && l >= 0 && r <= limit_ && l <= r);
      if (!diffusion_in_[ch].count(net)) solver_.add(r - l >= g.area_columns);
      tracks_[ch].emplace(net, t);
      lefts_[ch].emplace(net, l);
      rights_[ch].emplace(net, r);

      // A tie's wire is the contact's pad on its stub's column.
      if (is_tie(net)) {
        solver_.add(l == r);
        continue;
      }

      // A port keeps one straight pin, and a net with no diffusion in the
      // channel keeps one segment for the Metal1 area rule.
      if (mode_ != Mode::full || ports.count(net) || !diffusion_in_[ch].count(net)) continue;
      z3::expr after = c.int_const(("track_after_" + tag).c_str());
      z3::expr dog = c.int_const(("dogleg_" + tag).c_str());
      solver_.add(after >= 0 && after < g.tracks);
      solver_.add(z3::ite(after == t, dog == l, l < dog && dog < r));
      tracks_after_[ch].emplace(net, after);
      doglegs_[ch].emplace(net, dog);
    }

  // Pins stay off a dogleg's column. The jog would also leave a notch beside
  // a stub or a via pad of its own net one column away.
  for (auto& p : pins_) {
    solver_.add(lefts_[p.channel].at(p.net) <= p.column);
    solver_.add(p.column <= rights_[p.channel].at(p.net));
    auto dog = doglegs_[p.channel].find(p.net);
    if (dog == doglegs_[p.channel].end()) continue;
    z3::expr jogs = tracks_after_[p.channel].at(p.net) != tracks_[p.channel].at(p.net);
    if (p.gate)
      solver_.add(z3::implies(jogs, p.column != dog->second));
    else
      solver_.add(z3::implies(jogs, apart(p.column, dog->second, g.stub_gap)));
  }

  // Metal1 area of a net that reaches its track only by Metal2 stubs
  for (int ch = 0; ch < 2; ++ch)
    for (auto& net : diffusion_in_[ch]) {
      z3::expr all_metal2 = c.bool_val(true);
      for (auto& p : pins_)
        if (p.channel == ch && p.net == net && !p.gate) all_metal2 = all_metal2 && p.metal2;
      solver_.add(z3::implies(all_metal2, rights_[ch].at(net) - lefts_[ch].at(net) >= g.area_columns));
    }

  // Metal2 columns for nets in both channels. A via's Metal1 pad stands past
  // the segment, so a stub of its own net one column away would leave a notch.
  for (auto& net : nets_[0]) {
    if (!nets_[1].count(net)) continue;
    z3::expr m = c.int_const(("metal2_" + net).c_str());
    solver_.add(m >= 0 && m <= limit_);
    solver_.add(m - g.pin_column > g.metal2_keepout || g.pin_column - m > g.metal2_keepout);
    for (int ch = 0; ch < 2; ++ch) {
      solver_.add(lefts_[ch].at(net) <= m && m <= rights_[ch].at(net));
      auto dog = doglegs_[ch].find(net);
      if (dog != doglegs_[ch].end())
        solver_.add(z3::implies(tracks_after_[ch].at(net) != tracks_[ch].at(net), apart(m, dog->second, g.stub_gap)));
    }
    for (auto& [other, column] : crossing_) solver_.add(apart(m, column, g.metal2_gap));
    solver_.add(m < g.pin_column || m >= vddl_strap_end_ + g.strap_crossing || vddl_strap_end_ == g.pin_column);
    for (auto& strap : straps_)
      if (g.bands.at(strap.band).kind == 'p')
        solver_.add(m <= strap.left - g.strap_crossing || m >= strap.right + g.strap_crossing);
    for (auto& p : pins_)
      if (!p.gate && p.net == net) solver_.add(m - p.column != 1 && p.column - m != 1);
    crossing_.emplace(net, m);
  }

  for (int ch = 0; ch < 2; ++ch) {
    std::vector<std::string> list(nets_[ch].begin(), nets_[ch].end());

    // pieces on one track keep segment_gap
    for (size_t a = 0; a < list.size(); ++a)
      for (size_t b = a + 1; b < list.size(); ++b)
        for (auto& pa : pieces(list[a], ch))
          for (auto& pb : pieces(list[b], ch))
            solver_.add(z3::implies(pa.track == pb.track, pa.right + g.segment_gap <= pb.left ||
                                                              pb.right + g.segment_gap <= pa.left));

    // A dogleg's jog crosses the tracks between its two, where other nets'
    // pieces keep stub_gap from it.
    for (auto& [net, dog] : doglegs_[ch]) {
      const z3::expr& t = tracks_[ch].at(net);
      const z3::expr& after = tracks_after_[ch].at(net);
      for (auto& other : list) {
        if (other == net) continue;
        for (auto& piece : pieces(other, ch)) {
          z3::expr between = (t < piece.track && piece.track < after) || (after < piece.track && piece.track < t);
          solver_.add(z3::implies(between, piece.right <= dog - g.stub_gap || piece.left >= dog + g.stub_gap));
        }
      }
    }

    // Metal1 stubs keep clear of other nets' pieces on the tracks they pass.
    for (auto& p : pins_) {
      if (p.channel != ch || p.gate) continue;
      z3::expr ta = track_at(p.net, ch, p.column);
      for (auto& other : list) {
        if (other == p.net) continue;
        for (auto& piece : pieces(other, ch)) {
          z3::expr passed = p.side == Side::lower ? piece.track < ta : piece.track > ta;
          solver_.add(z3::implies(!p.metal2 && passed, piece.right <= p.column - g.stub_gap ||
                                                           piece.left >= p.column + g.stub_gap));
        }
      }
    }

    // gate contacts of one net coincide or keep Cnt_b
    for (size_t a = 0; a < pins_.size(); ++a)
      for (size_t b = a + 1; b < pins_.size(); ++b) {
        auto &p = pins_[a], &q = pins_[b];
        if (p.channel != ch || q.channel != ch || !p.gate || !q.gate || p.net != q.net) continue;
        solver_.add(p.column == q.column || apart(p.column, q.column, g.contact_gap));
      }

    // Metal1 stubs of one column from facing bands
    for (auto& low : pins_) {
      if (low.channel != ch || low.side != Side::lower || low.gate) continue;
      for (auto& high : pins_) {
        if (high.channel != ch || high.side != Side::upper || high.gate || high.net == low.net) continue;
        z3::expr tl = track_at(low.net, ch, low.column);
        z3::expr th = track_at(high.net, ch, high.column);
        solver_.add(z3::implies(!low.metal2 && !high.metal2 && low.column == high.column, th >= tl + g.stub_tracks));
      }
    }
  }
}

// A Metal2 stub runs from a Via1 at the channel end of its diffusion column
// to a Via1 on its net's track. It keeps Mn_b from the VDDL pin and straps,
// from crossings and other stubs whose Metal2 it would meet, and from the
// landing spots of the signal pins.
void Encoder::encode_metal2() {
  auto& c = context_;
  const auto& g = geometry_;
  for (auto& p : pins_) {
    if (p.gate) continue;
    const std::string& band = device_by_name_.at(p.device)->band;
    solver_.add(z3::implies(p.metal2, p.column - g.pin_column > g.metal2_keepout ||
                                          g.pin_column - p.column > g.metal2_keepout));
    if (band == "p0" || band == "vddl")
      solver_.add(z3::implies(p.metal2, p.column < g.pin_column || p.column >= vddl_strap_end_ + g.strap_crossing ||
                                            vddl_strap_end_ == g.pin_column));
    for (auto& strap : straps_)
      if (strap.band == band)
        solver_.add(z3::implies(p.metal2, p.column <= strap.left - g.strap_crossing ||
                                              p.column >= strap.right + g.strap_crossing));

    // Crossings pass through both PMOS bands, and reach an NMOS band's stub
    // only where the two Metal2 ends come closer than metal2_tracks.
    z3::expr tp = track_at(p.net, p.channel, p.column);
    for (auto& [net, m] : crossing_) {
      if (net == p.net) continue;
      z3::expr tc = track_at(net, p.channel, m);
      z3::expr meets = c.bool_val(true);
      if (band == "n0") meets = tc - tp < g.metal2_tracks;
      if (band == "n1") meets = tp - tc < g.metal2_tracks;
      solver_.add(z3::implies(p.metal2 && meets, apart(p.column, m, g.metal2_gap)));
    }

    // stubs from the facing band, and Metal1 stubs of the same net
    for (auto& q : pins_) {
      if (q.gate || q.channel != p.channel || &q == &p) continue;
      if (q.net == p.net && q.side == p.side) continue;
      if (q.net == p.net) {
        if (p.side == Side::lower)
          solver_.add(z3::implies(p.metal2 && q.metal2, p.column == q.column || apart(p.column, q.column, g.metal2_gap)));
        solver_.add(z3::implies(p.metal2 && !q.metal2, p.column - q.column != 1 && q.column - p.column != 1));
        continue;
      }
      if (p.side != Side::lower || q.side != Side::upper) continue;
      z3::expr tq = track_at(q.net, q.channel, q.column);
      solver_.add(z3::implies(p.metal2 && q.metal2 && tq - tp < g.metal2_tracks, apart(p.column, q.column, g.metal2_gap)));
    }
  }

  // router tracks that the Metal2 stubs block
  for (int k = 0; k <= sites_; ++k) {
    int lo = -1, hi = -2;
    for (int col = 0; col <= last_column_; ++col)
      if (g.blocks_track(col, k)) {
        if (lo < 0) lo = col;
        hi = col;
      }
    if (lo < 0) continue;
    std::vector<z3::expr> near;
    for (auto& p : pins_)
      if (!p.gate) near.push_back(p.metal2 && p.column >= lo && p.column <= hi);
    blocked_.push_back(any_of(c, near));
  }

  // the tier without doglegs
  z3::expr straight = c.bool_val(true);
  for (int ch = 0; ch < 2; ++ch)
    for (auto& [net, after] : tracks_after_[ch]) straight = straight && after == tracks_[ch].at(net);
  solver_.add(z3::implies(straight_, straight));
}

z3::expr Encoder::blocked_at_most(int n) const {
  if (blocked_.empty()) return vddl_strap_end_.ctx().bool_val(true);
  z3::expr_vector flags(vddl_strap_end_.ctx());
  for (auto& b : blocked_) flags.push_back(b);
  return z3::atmost(flags, n);
}

// signal pins cover two Via1 landing spots on the Metal2 grid
void Encoder::encode_landing() {
  auto& c = context_;
  const auto& g = geometry_;
  for (auto& port : cell_.ports) {
    if (is_power(port)) continue;
    std::vector<int> channels;
    for (int ch = 0; ch < 2; ++ch)
      if (nets_[ch].count(port)) channels.push_back(ch);
    if (channels.empty()) throw InputError(cell_.name + ": port " + port + " reaches no device");
    z3::expr chosen = c.int_const(("pin_channel_" + port).c_str());
    z3::expr k = c.int_const(("pin_spot_" + port).c_str());
    std::vector<z3::expr> options;
    for (int ch : channels) {
      int site = g.site_width, half = g.m1_width / 2;
      z3::expr left_x = g.origin + g.half_pitch * lefts_[ch].at(port) - half;
      z3::expr right_x = g.origin + g.half_pitch * rights_[ch].at(port) + half;
      options.push_back(chosen == ch && site * k - g.pin_spot >= left_x && site * (k + 1) + g.pin_spot <= right_x);
    }
    solver_.add(any_of(c, options));
    pin_channel_.emplace(port, chosen);
    pin_spot_.emplace(port, k);
  }

  // The router lands a Via1 with a Metal2 pad on a pin's landing spot, so
  // every spot keeps the pad, Mn_b and half a Metal2 column in x from the
  // VDDL pin and from any other net's Metal2 that comes within the pad's
  // half length and Mn_b of the pin's track in y. Metal2 ends V1_c1 past its
  // via, as the pad does.
  int clear_x = g.landing_pad[0] + g.m2_space + g.m2_width / 2;
  int clear_vddl = g.landing_pad[0] + g.m2_space + g.vddl_pin_width / 2;
  int reach_y = g.landing_pad[1] + g.m2_space + g.via / 2 + g.via_m2_endcap;
  auto spot_x = [&](const z3::expr& spot) { return g.site_width * spot; };
  for (auto& [port, k] : pin_spot_) {
    for (auto spot : {k, k + 1}) {
      solver_.add(apart(spot_x(spot), c.int_val(g.vddl_pin_x), clear_vddl));
      for (int ch = 0; ch < 2; ++ch) {
        if (!tracks_[ch].count(port)) continue;
        const z3::expr& tp = tracks_[ch].at(port);
        z3::expr here = pin_channel_.at(port) == ch;

        // crossings rise from channel 0 and come down into channel 1
        for (auto& [net, m] : crossing_) {
          if (net == port) continue;
          z3::expr tn = track_at(net, ch, m);
          z3::expr near = ch == 0 ? (tn - tp) * g.track_pitch < reach_y : (tp - tn) * g.track_pitch < reach_y;
          solver_.add(z3::implies(here && near, apart(spot_x(spot), g.x(0) + g.half_pitch * m, clear_x)));
        }

        // Metal2 stubs rise from the lower band and come down from the upper
        for (auto& p : pins_) {
          if (p.gate || p.channel != ch || p.net == port) continue;
          z3::expr tn = track_at(p.net, ch, p.column);
          z3::expr near = p.side == Side::lower ? (tp - tn) * g.track_pitch < reach_y : (tn - tp) * g.track_pitch < reach_y;
          solver_.add(z3::implies(here && p.metal2 && near, apart(spot_x(spot), g.x(0) + g.half_pitch * p.column, clear_x)));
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
// track of its gate net at its contact, where a bar joins the fingers and the
// contact. Seen from the channel, a device's poly is its span of columns,
// from the first gate to the last, or to the diffusion end column where the
// contact jogs. Poly of one net either overlaps or keeps Gat_b, just as poly
// of two nets.
void Encoder::encode_poly(int channel) {
  const auto& g = geometry_;
  struct Span {
    const Device* device;
    Side side;
    z3::expr left, right, start, end, contact, track;
  };
  std::vector<Span> spans;
  for (auto& d : cell_.devices) {
    auto& band = g.bands.at(d.band);
    if (band.channel != channel) continue;
    const z3::expr& s = starts_.at(d.name);
    z3::expr e = s + g.device_columns(d);
    const z3::expr& k = contacts_.at(d.name);
    spans.push_back({&d, band.side, z3::ite(k == s, s, s + 1), z3::ite(k == e, e, e - 1), s, e, k,
                     track_at(gate_route(d), channel, k)});
  }

  for (size_t a = 0; a < spans.size(); ++a)
    for (size_t b = 0; b < spans.size(); ++b) {
      if (a == b) continue;
      auto &A = spans[a], &B = spans[b];
      const z3::expr& ta = A.track;
      const z3::expr& tb = B.track;
      bool same_net = gate_route(*A.device) == gate_route(*B.device);

      // facing bands, lower A and upper B
      if (A.side == Side::lower && B.side == Side::upper) {
        z3::expr clear = B.left - A.right >= g.poly_gap || A.left - B.right >= g.poly_gap;
        z3::expr stacked = tb >= ta + g.poly_tracks;
        if (same_net)
          solver_.add(clear || stacked || (B.left <= A.right && A.left <= B.right && ta == tb));
        else
          solver_.add(clear || stacked);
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

}  // namespace daxlate
