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

// The order as one condition: each device before its right neighbour in its
// band, and every flip as in the order.
z3::expr order_holds(const Encoder::Order& order, const std::map<std::string, z3::expr>& starts,
                            const std::map<std::string, z3::expr>& flips,
                            const std::map<std::string, const Device*>& devices, z3::context& c) {
  z3::expr holds = c.bool_val(true);
  for (size_t k = 0; k + 1 < order.devices.size(); ++k) {
    auto& a = order.devices[k];
    auto& b = order.devices[k + 1];
    if (devices.at(a)->band == devices.at(b)->band) holds = holds && starts.at(a) < starts.at(b);
  }
  for (auto& [name, mirror] : order.mirror) holds = holds && (mirror ? flips.at(name) : !flips.at(name));
  return holds;
}

}  // namespace

Encoder::Encoder(const Cell& cell, const Geometry& geometry, int sites, unsigned seed,
                 unsigned rlimit, Mode mode)
    : cell_(cell), geometry_(geometry), sites_(sites), last_column_(geometry.last_column(sites)),
      mode_(mode), solver_(context_) {
  z3::params p(context_);
  p.set("random_seed", seed);
  p.set("rlimit", rlimit);
  solver_.set(p);

  for (auto& d : cell.devices) {
    bands_[d.band].push_back(&d);
    device_by_name_[d.name] = &d;
  }
  vddl_strap_end_ = context_.int_const("vddl_strap_end");
  limit_ = context_.int_const("last_column");
  solver_.add(limit_ <= last_column_);
  straight_ = context_.bool_const("straight");
  solver_.add(vddl_strap_end_ >= geometry.pin_column);
  if (bands_.count("vddl")) encode_band("vddl", bands_["vddl"]);
  for (auto& [name, devices] : bands_)
    if (name != "vddl") encode_band(name, devices);
  encode_stacks();
  encode_straps();
  collect_pins();
  if (mode != Mode::relaxation) {
    encode_routing();
    encode_metal2();
    encode_landing();
    for (int ch = 0; ch < 2; ++ch) encode_poly(ch);
  } else {
    encode_spans();
    encode_lemmas();
  }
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
  solver_.add(end <= limit_);
  band_end_.emplace(band, end);
  shares_.emplace(band, shares);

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

Result Encoder::check(Tier tier) {
  std::vector<z3::expr> literals;
  std::vector<std::string> names;
  if (tier == Tier::straight) {
    literals.push_back(straight_);
    names.push_back("straight");
  }
  for (auto& [group, literal] : lemmas_)
    if (!dropped_.count(group)) {
      literals.push_back(literal);
      names.push_back(group);
    }
  z3::expr_vector assumptions(context_);
  for (auto& l : literals) assumptions.push_back(l);
  for (auto& l : extra_assumptions_) assumptions.push_back(l);
  z3::check_result r = solver_.check(assumptions);
  // z3 counts the rlimit over the solver's life and limits each check on its own
  auto stats = solver_.statistics();
  for (unsigned i = 0; i < stats.size(); ++i)
    if (stats.key(i) == "rlimit count") {
      auto total = stats.is_uint(i) ? stats.uint_value(i) : static_cast<unsigned long long>(stats.double_value(i));
      rlimit_used_ = total - rlimit_total_;
      rlimit_total_ = total;
    }
  core_.clear();
  if (r == z3::sat) {
    model_ = solver_.get_model();
    return Result::sat;
  }
  if (r == z3::unsat) {
    z3::expr_vector core = solver_.unsat_core();
    for (unsigned i = 0; i < core.size(); ++i)
      for (size_t k = 0; k < literals.size(); ++k)
        if (z3::eq(core[i], literals[k])) core_.push_back(names[k]);
    std::sort(core_.begin(), core_.end());
    return Result::unsat;
  }
  return Result::unknown;
}

Result Encoder::check_sites(int sites) {
  int last = geometry_.last_column(sites);
  if (last > last_column_) throw std::logic_error("check_sites above the encoder's width");
  auto it = width_literals_.find(sites);
  if (it == width_literals_.end()) {
    z3::expr literal = context_.bool_const(("sites_" + std::to_string(sites)).c_str());
    solver_.add(z3::implies(literal, limit_ == last));
    it = width_literals_.emplace(sites, literal).first;
  }
  extra_assumptions_ = {it->second};
  Result r = check();
  extra_assumptions_.clear();
  return r;
}

z3::expr Encoder::lemma_literal(const std::string& group) {
  for (auto& [name, literal] : lemmas_)
    if (name == group) return literal;
  lemmas_.push_back({group, context_.bool_const(("lemma_" + group).c_str())});
  return lemmas_.back().second;
}

std::vector<std::string> Encoder::lemma_groups() const {
  std::vector<std::string> out;
  for (auto& [name, literal] : lemmas_) out.push_back(name);
  return out;
}

void Encoder::drop_lemma(const std::string& group) {
  bool known = false;
  for (auto& [name, literal] : lemmas_) known |= name == group;
  if (!known) throw std::logic_error("no lemma group " + group);
  dropped_.insert(group);
}

Encoder::Order Encoder::order() const {
  if (!model_) throw std::logic_error("no model");
  Order out;
  for (auto& [band, devices] : bands_) {
    std::vector<std::pair<int, std::string>> placed;
    for (auto* d : devices) placed.push_back({model_->eval(starts_.at(d->name), true).get_numeral_int(), d->name});
    std::sort(placed.begin(), placed.end());
    for (auto& [start, name] : placed) out.devices.push_back(name);
    for (auto* d : devices) out.mirror[d->name] = model_->eval(flips_.at(d->name), true).is_true();
  }
  return out;
}

Result Encoder::check_order(const Order& order, Tier tier) {
  solver_.push();
  solver_.add(order_holds(order, starts_, flips_, device_by_name_, context_));
  Result r = check(tier);
  solver_.pop();
  return r;
}

void Encoder::exclude(const Order& order) {
  solver_.add(!order_holds(order, starts_, flips_, device_by_name_, context_));
}

z3::expr Encoder::shared(const std::string& band) const {
  z3::expr total = vddl_strap_end_.ctx().int_val(0);
  for (auto& share : shares_.at(band)) total = total + share;
  return total;
}

bool Encoder::routes(const std::string& net, int channel) const { return lefts_[channel].count(net) > 0; }
bool Encoder::doglegs(const std::string& net, int channel) const { return doglegs_[channel].count(net) > 0; }
z3::expr Encoder::start(const std::string& d) const { return starts_.at(d); }
z3::expr Encoder::flip(const std::string& d) const { return flips_.at(d); }
z3::expr Encoder::track(const std::string& n, int ch) const { return tracks_[ch].at(n); }
z3::expr Encoder::track_after(const std::string& n, int ch) const { return tracks_after_[ch].at(n); }
z3::expr Encoder::dogleg(const std::string& n, int ch) const { return doglegs_[ch].at(n); }
z3::expr Encoder::left(const std::string& n, int ch) const { return lefts_[ch].at(n); }
z3::expr Encoder::right(const std::string& n, int ch) const { return rights_[ch].at(n); }
z3::expr Encoder::metal2(const std::string& d, int terminal) const { return metal2_.at(d + "#" + std::to_string(terminal)); }

Solution Encoder::solution() const {
  if (!model_ || mode_ == Mode::relaxation) throw std::logic_error("no model of the full problem");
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

  // columns that each net's wire must reach in each channel
  std::map<std::string, std::vector<int>> reach[2];
  std::set<std::string> metal1_stub_in[2];
  for (auto& p : pins_) {
    int col = value(p.column);
    if (p.gate) s.contact[p.device] = col;
    if (!p.gate && m.eval(p.metal2, true).is_true()) s.metal2_stubs.insert({p.device, p.terminal});
    reach[p.channel][p.net].push_back(col);
    if (!p.gate && !s.metal2_stubs.count({p.device, p.terminal})) metal1_stub_in[p.channel].insert(p.net);
  }
  for (auto& [net, col] : s.crossings)
    for (int ch = 0; ch < 2; ++ch) reach[ch][net].push_back(col);

  // Shrink each wire to what it reaches where a Metal1 stub gives it the
  // Metal1 area, and drop a dogleg that has nothing beyond it.
  for (int ch = 0; ch < 2; ++ch)
    for (auto& [net, t] : tracks_[ch]) {
      NetRoute r{value(t), value(lefts_[ch].at(net)), value(rights_[ch].at(net))};
      auto dog = doglegs_[ch].find(net);
      if (dog != doglegs_[ch].end() && value(tracks_after_[ch].at(net)) != r.track) {
        r.dogleg = value(dog->second);
        r.track_after = value(tracks_after_[ch].at(net));
      }
      bool keep = (s.pin_channel.count(net) && s.pin_channel[net] == ch) || !metal1_stub_in[ch].count(net);
      if (!keep) {
        auto& cols = reach[ch][net];
        r.left = *std::min_element(cols.begin(), cols.end());
        r.right = *std::max_element(cols.begin(), cols.end());
        if (r.dogleg >= 0 && (r.right < r.dogleg || r.left > r.dogleg)) {
          if (r.left > r.dogleg) r.track = r.track_after;
          r.dogleg = r.track_after = -1;
        }
      }
      s.routes[ch][net] = r;
    }
  return s;
}

}  // namespace daxlate
