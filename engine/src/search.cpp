#include <chrono>
#include <ostream>

#include "placer.h"

namespace daxlate {

namespace {

double seconds_since(std::chrono::steady_clock::time_point begin) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
}

std::string joined(const std::vector<std::string>& names) {
  if (names.empty()) return "none";
  std::string out;
  for (auto& n : names) out += (out.empty() ? "" : ",") + n;
  return out;
}

}  // namespace

Solution search_width(const Cell& cell, const Geometry& g, const SearchOptions& options, std::ostream& report) {
  int bound = lower_bound_sites(cell, g);
  // A model without Metal2 stubs and doglegs is a model of the full
  // problem, so each width tries that first, on an encoder without their
  // variables, and then band orders from the relaxation with Metal2 stubs
  // but no doglegs. Only the full check can refute a width.
  auto full_check = [&](Encoder& encoder, int sites, std::optional<Solution>& plain_model) {
    auto begin = std::chrono::steady_clock::now();
    Encoder metal1(cell, g, sites, options.seed, options.rlimit, Mode::metal1);
    Result plain = metal1.check();
    report << "metal1 sites " << sites << " result " << result_name(plain) << " rlimit_used " << metal1.rlimit_used()
           << " seconds " << seconds_since(begin) << "\n";
    if (plain == Result::sat) {
      plain_model = metal1.solution();
      return plain;
    }

    // band orders from the relaxation, each routed with the order held
    if (options.guided > 0) {
      Encoder relaxation(cell, g, sites, options.seed, options.rlimit, Mode::relaxation);
      for (int attempt = 1; attempt <= options.guided; ++attempt) {
        begin = std::chrono::steady_clock::now();
        Result relaxed = relaxation.check();
        if (relaxed != Result::sat) {
          report << "guided sites " << sites << " attempt " << attempt << " relaxation " << result_name(relaxed)
                 << " rlimit_used " << relaxation.rlimit_used() << " seconds " << seconds_since(begin) << "\n";
          break;
        }
        Encoder::Order order = relaxation.order();
        begin = std::chrono::steady_clock::now();
        Result placed = encoder.check_order(order, Encoder::Tier::straight);
        report << "guided sites " << sites << " attempt " << attempt << " result " << result_name(placed)
               << " rlimit_used " << encoder.rlimit_used() << " seconds " << seconds_since(begin) << "\n";
        if (placed == Result::sat) return placed;
        relaxation.exclude(order);
      }
    }

    begin = std::chrono::steady_clock::now();
    Result result = encoder.check();
    report << "sites " << sites << " width_um " << sites * g.site_width / 1000.0 << " result " << result_name(result)
           << " rlimit_used " << encoder.rlimit_used() << " seconds " << seconds_since(begin) << "\n";
    return result;
  };

  // One width only, as the extra seeds solve the width that seed 1 proved.
  if (options.fixed_sites > 0) {
    int sites = options.fixed_sites;
    if (sites < bound) throw std::runtime_error("--sites " + std::to_string(sites) + " is below the lower bound");
    Encoder encoder(cell, g, sites, options.seed, options.rlimit);
    if (options.blocked_limit >= 0) encoder.add(encoder.blocked_at_most(options.blocked_limit));
    std::optional<Solution> plain;
    Result result = full_check(encoder, sites, plain);
    if (result == Result::unknown) throw std::runtime_error("z3 gave unknown at " + std::to_string(sites) + " sites; the build stops");
    if (result == Result::unsat) throw std::runtime_error("unsat at " + std::to_string(sites) + " sites");
    Solution solution = plain ? *plain : encoder.solution();
    report << "width_sites " << sites << "\nproof_below not run, the width is given\n"
           << "blocked_tracks " << blocked_tracks(cell, g, solution) << " not minimised, the limit is "
           << (options.blocked_limit >= 0 ? std::to_string(options.blocked_limit) : std::string("none")) << "\n";
    return solution;
  }

  // The relaxation refutes the widths below the first that it cannot, from
  // one site under the lower bound, which it must refute too.
  int last = bound + options.sites_above;
  int relaxed = std::max(1, bound - 1);
  Encoder relaxation(cell, g, last, options.seed, options.rlimit, Mode::relaxation);
  for (; relaxed <= last; ++relaxed) {
    auto begin = std::chrono::steady_clock::now();
    Result result = relaxation.check_sites(relaxed);
    report << "relaxation sites " << relaxed << " result " << result_name(result) << " rlimit_used "
           << relaxation.rlimit_used() << " seconds " << seconds_since(begin);
    if (result == Result::unsat) report << " core " << joined(relaxation.core());
    report << "\n";
    if (result == Result::unknown)
      throw std::runtime_error("z3 gave unknown on the relaxation at " + std::to_string(relaxed) + " sites; the build stops");
    if (result == Result::sat) break;
  }
  if (relaxed > last) throw std::runtime_error("no width up to " + std::to_string(last) + " sites");
  if (relaxed < bound) throw std::runtime_error("the relaxation is sat below the lower bound: the bound is wrong");

  // The full problem from there up. A width that z3 leaves unknown is
  // passed over, so that the report shows where a model exists, but it
  // stops the build once a model is found above it.
  int unknown = 0;
  for (int sites = relaxed; sites <= last; ++sites) {
    Encoder encoder(cell, g, sites, options.seed, options.rlimit);
    std::optional<Solution> plain;
    Result result = full_check(encoder, sites, plain);
    if (result == Result::unknown && !unknown) unknown = sites;
    if (result != Result::sat) continue;
    report << "width_sites " << sites << "\n";
    if (unknown) {
      report << "proof_below unknown at " << unknown << " sites\n";
      throw std::runtime_error("z3 gave unknown at " + std::to_string(unknown) + " sites, below the model at " +
                               std::to_string(sites) + "; the build stops");
    }
    report << "proof_below unsat " << (sites == relaxed ? "relaxation" : "full") << "\n";

    // least blocked router tracks at this width
    Solution solution = plain ? *plain : encoder.solution();
    int blocked = blocked_tracks(cell, g, solution);
    while (blocked > 0) {
      encoder.add(encoder.blocked_at_most(blocked - 1));
      auto begin = std::chrono::steady_clock::now();
      Result result = encoder.check(Encoder::Tier::straight);
      if (result != Result::sat) result = encoder.check();
      report << "minimise blocked_tracks " << blocked - 1 << " result " << result_name(result) << " rlimit_used "
             << encoder.rlimit_used() << " seconds " << seconds_since(begin) << "\n";
      if (result == Result::unknown)
        throw std::runtime_error("z3 gave unknown minimising the blocked tracks at " + std::to_string(blocked - 1) +
                                 ", so no model with at most " + std::to_string(blocked - 1) +
                                 " blocked router tracks is found or refuted, and " + std::to_string(blocked) +
                                 " is not proven least; the build stops");
      if (result == Result::unsat) break;
      solution = encoder.solution();
      int now = blocked_tracks(cell, g, solution);
      if (now > blocked - 1) throw std::runtime_error("the model blocks " + std::to_string(now) + " router tracks against its bound");
      blocked = now;
    }
    report << "blocked_tracks " << blocked << " least\n";
    return solution;
  }
  if (unknown) throw std::runtime_error("z3 gave unknown at " + std::to_string(unknown) + " sites and found no model up to " +
                                        std::to_string(last) + "; the build stops");
  throw std::runtime_error("no width up to " + std::to_string(last) + " sites");
}

}  // namespace daxlate
