#include <chrono>
#include <fstream>
#include <iostream>
#include <sstream>

#include "placer.h"

using namespace daxlate;

namespace {

int usage() {
  std::cerr << "usage: daxlate-place --spice F --floor F --rules DECK.json --footprints F --frame F\n"
               "                     --out PLACE.json --report REPORT [--seed N] [--rlimit N] [--sites-above N]\n"
               "       daxlate-place --limits yes --rules DECK.json --footprints F --frame F\n";
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  std::map<std::string, std::string> args = {{"--seed", "1"}, {"--rlimit", "20000000"}, {"--sites-above", "40"}};
  for (int i = 1; i < argc; ++i) {
    std::string key = argv[i];
    if (key.rfind("--", 0) != 0 || i + 1 >= argc) return usage();
    args[key] = argv[++i];
  }
  // band limits alone, for scripts that size devices to the frame
  if (args.count("--limits")) {
    for (auto key : {"--rules", "--footprints", "--frame"})
      if (!args.count(key)) return usage();
    try {
      Geometry g = derive_geometry(read_rules(args["--rules"]), read_frame(args["--frame"]),
                                   read_footprints(args["--footprints"]));
      std::cout << "nmos_finger_max " << g.nmos_finger_max << "\npmos_finger_max " << g.pmos_finger_max << "\n";
    } catch (const std::exception& e) {
      std::cerr << "daxlate-place: " << e.what() << "\n";
      return 1;
    }
    return 0;
  }

  for (auto key : {"--spice", "--floor", "--rules", "--footprints", "--frame", "--out", "--report"})
    if (!args.count(key)) return usage();

  unsigned seed, rlimit;
  int sites_above;
  try {
    seed = static_cast<unsigned>(std::stoul(args["--seed"]));
    rlimit = static_cast<unsigned>(std::stoul(args["--rlimit"]));
    sites_above = std::stoi(args["--sites-above"]);
  } catch (...) {
    return usage();
  }

  std::ostringstream report;
  try {
    Cell cell = read_spice(args["--spice"]);
    read_floorplan(args["--floor"], cell);
    Rules rules = read_rules(args["--rules"]);
    Frame frame = read_frame(args["--frame"]);
    Geometry geometry = derive_geometry(rules, frame, read_footprints(args["--footprints"]));
    check_devices(cell, geometry);

    int bound = lower_bound_sites(cell, geometry);
    report << "cell " << cell.name << "\n"
           << "seed " << seed << "\nrlimit " << rlimit << "\n"
           << "lower_bound_sites " << bound << "\n";

    auto attempt = [&](int sites, Result& result, std::optional<Solution>& solution) {
      auto begin = std::chrono::steady_clock::now();
      Encoder encoder(cell, geometry, sites, seed, rlimit);
      result = encoder.check();
      double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
      report << "sites " << sites << " width_um " << sites * geometry.site_width / 1000.0 << " result "
             << result_name(result) << " rlimit_used " << encoder.rlimit_used() << " seconds " << seconds << "\n";
      if (result == Result::sat) solution = encoder.solution();
    };

    std::optional<Solution> solution;
    Result result = Result::unknown;
    int sites = bound;
    for (; sites <= bound + sites_above; ++sites) {
      attempt(sites, result, solution);
      if (result != Result::unsat) break;
    }
    if (result == Result::unknown) throw std::runtime_error("z3 gave unknown; the build stops");
    if (!solution) throw std::runtime_error("no width up to " + std::to_string(bound + sites_above) + " sites");

    // the width below must be proven infeasible too
    if (sites == bound && sites > 1) {
      Result below;
      std::optional<Solution> unused;
      attempt(sites - 1, below, unused);
      if (below == Result::unknown) throw std::runtime_error("z3 gave unknown one site below; the build stops");
      if (below == Result::sat) throw std::runtime_error("sat below the lower bound: the bound is wrong");
    }
    report << "width_sites " << sites << "\nproof_below unsat\n";

    check_solution(cell, geometry, *solution);
    report << "model_check pass\n";

    std::ofstream out(args["--out"]);
    out << placement_json(cell, geometry, *solution);
    if (!out) throw std::runtime_error(args["--out"] + ": cannot write");
  } catch (const std::exception& e) {
    std::cerr << "daxlate-place: " << e.what() << "\n";
    report << "error " << e.what() << "\n";
    std::ofstream(args["--report"]) << report.str();
    return 1;
  }
  std::ofstream(args["--report"]) << report.str();
  std::cout << report.str();
  return 0;
}
