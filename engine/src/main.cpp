#include <unistd.h>

#include <cctype>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "placer.h"

using namespace daxlate;
namespace fs = std::filesystem;

namespace {

int usage(const std::string& why) {
  std::cerr << "daxlate-place: " << why << "\n"
            << "usage: daxlate-place --spice F --floor F --rules DECK.json --footprints F --frame F\n"
               "                     --out PLACE.json --report REPORT [--seed N] [--rlimit N] [--guided N]\n"
               "                     [--sites-above N | --sites N [--blocked-tracks N]]\n"
               "       daxlate-place --limits yes --rules DECK.json --footprints F --frame F\n";
  return 2;
}

// A whole number in [least, most], written in digits only, or nothing.
std::optional<long long> whole(const std::string& text, long long least, long long most) {
  if (text.empty()) return std::nullopt;
  for (char c : text)
    if (!std::isdigit(static_cast<unsigned char>(c))) return std::nullopt;
  try {
    long long v = std::stoll(text);
    if (v < least || v > most) return std::nullopt;
    return v;
  } catch (...) {
    return std::nullopt;
  }
}

// The file that a path names, with symlinks followed even where the file
// does not exist yet.
fs::path resolved(const std::string& name) {
  std::error_code error;
  fs::path path = fs::absolute(name, error);
  for (int hops = 0; hops < 40 && fs::is_symlink(fs::symlink_status(path, error)); ++hops) {
    fs::path target = fs::read_symlink(path, error);
    if (error) break;
    path = target.is_absolute() ? target : path.parent_path() / target;
  }
  fs::path canonical = fs::weakly_canonical(path, error);
  return error ? path.lexically_normal() : canonical;
}

// Two existing paths are one file when they share an inode, which also
// catches hard links. A path not made yet is compared by where it leads.
bool same_file(const std::string& a, const std::string& b) {
  std::error_code error;
  if (fs::exists(a, error) && fs::exists(b, error)) {
    bool same = fs::equivalent(a, b, error);
    if (!error) return same;
  }
  return resolved(a) == resolved(b);
}

// Why the placement cannot be written at the end of the run, or "".
std::string unwritable(const fs::path& out) {
  std::error_code error;
  auto status = fs::status(out, error);
  if (fs::is_directory(status)) return "it is a folder";
  fs::path folder = out.parent_path();
  if (!fs::exists(folder, error)) return "its folder does not exist";
  if (!fs::is_directory(folder, error)) return "a part of its path is not a folder";
  if (access(folder.c_str(), W_OK) != 0) return "its folder is not writable";
  if (fs::exists(status) && access(out.c_str(), W_OK) != 0) return "the file is not writable";
  return "";
}

// The placement goes to a file beside its target and is renamed onto it, so
// that a failed or cut-short run leaves no partial placement, which make
// would take for an up-to-date one.
void write_placement(const std::string& name, const fs::path& out, const std::string& text) {
  fs::path partial = out;
  partial += "." + std::to_string(getpid()) + ".partial";
  std::ofstream file(partial);
  file << text;
  file.close();
  std::error_code error;
  if (file) fs::rename(partial, out, error);
  if (!file || error) {
    std::error_code ignored;
    fs::remove(partial, ignored);
    throw std::runtime_error("--out " + name + ": cannot write");
  }
}

// A folder given for an input file, named by its option. A folder opens as a
// stream on Linux and reads as empty, so a reader would blame its missing
// content instead.
void check_inputs(const std::map<std::string, std::string>& args) {
  for (auto key : {"--spice", "--floor", "--rules", "--footprints", "--frame"}) {
    std::error_code error;
    if (args.count(key) && fs::is_directory(args.at(key), error))
      throw InputError(std::string(key) + " " + args.at(key) + ": a folder, not a readable file");
  }
}

// Each report line reaches the file as it is written, so that a long search
// shows its progress, and the whole text is kept for standard output.
class ReportBuffer : public std::streambuf {
 public:
  explicit ReportBuffer(std::ofstream& file) : file_(file) {}
  std::string text;

 protected:
  int overflow(int c) override {
    if (c == traits_type::eof()) return 0;
    text += static_cast<char>(c);
    file_.put(static_cast<char>(c));
    if (c == '\n') file_.flush();
    return file_ ? c : traits_type::eof();
  }

 private:
  std::ofstream& file_;
};

}  // namespace

int main(int argc, char** argv) {
  const std::set<std::string> known = {"--spice", "--floor", "--rules", "--footprints", "--frame", "--out",
                                       "--report", "--seed", "--rlimit", "--sites-above", "--sites", "--blocked-tracks",
                                       "--guided", "--limits"};
  std::map<std::string, std::string> args;
  for (int i = 1; i < argc; ++i) {
    std::string key = argv[i];
    if (!known.count(key)) return usage("unknown option '" + key + "'");
    if (i + 1 >= argc) return usage(key + " needs a value");
    if (args.count(key)) return usage(key + " given twice");
    std::string value = argv[++i];
    if (value.empty()) return usage(key + " is given an empty value");
    if (value.compare(0, 2, "--") == 0) return usage(key + " needs a value, not the option '" + value + "'");
    args[key] = value;
  }

  // band limits alone, for scripts that size devices to the frame
  if (args.count("--limits")) {
    if (args["--limits"] != "yes") return usage("--limits takes only 'yes', not '" + args["--limits"] + "'");
    for (auto& [key, value] : args)
      if (key != "--limits" && key != "--rules" && key != "--footprints" && key != "--frame")
        return usage(key + " does not go with --limits");
    for (auto key : {"--rules", "--footprints", "--frame"})
      if (!args.count(key)) return usage(std::string("--limits needs ") + key);
    try {
      check_inputs(args);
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
    if (!args.count(key)) return usage(std::string("missing ") + key);
  if (args.count("--sites") && args.count("--sites-above")) return usage("--sites and --sites-above exclude each other");

  auto seed = whole(args.count("--seed") ? args["--seed"] : "1", 0, 4294967295LL);
  auto rlimit = whole(args.count("--rlimit") ? args["--rlimit"] : "20000000", 1, 4294967295LL);
  auto sites_above = whole(args.count("--sites-above") ? args["--sites-above"] : "40", 0, 1000);
  auto fixed_sites = whole(args.count("--sites") ? args["--sites"] : "1", 1, 1000);
  if (!seed) return usage("--seed must be a whole number from 0 to 4294967295");
  if (!rlimit) return usage("--rlimit must be a whole number from 1 to 4294967295");
  if (!sites_above) return usage("--sites-above must be a whole number from 0 to 1000");
  if (!fixed_sites) return usage("--sites must be a whole number from 1 to 1000");
  auto blocked_limit = whole(args.count("--blocked-tracks") ? args["--blocked-tracks"] : "0", 0, 1000);
  if (!blocked_limit) return usage("--blocked-tracks must be a whole number from 0 to 1000");
  if (args.count("--blocked-tracks") && !args.count("--sites")) return usage("--blocked-tracks needs --sites");
  auto guided = whole(args.count("--guided") ? args["--guided"] : "0", 0, 1000);
  if (!guided) return usage("--guided must be a whole number from 0 to 1000");

  // Outputs apart from each other and from the inputs, checked before the
  // report is opened, since opening it empties the file.
  std::vector<std::pair<std::string, std::string>> apart = {{"--out", "--report"}};
  for (auto output : {"--out", "--report"})
    for (auto input : {"--spice", "--floor", "--rules", "--footprints", "--frame"}) apart.push_back({output, input});
  for (auto& [a, b] : apart)
    if (same_file(args[a], args[b])) return usage(a + " " + args[a] + " and " + b + " " + args[b] + " name one file");

  // Both outputs are checked first, so that a run that cannot write them does no work.
  fs::path out_path = resolved(args["--out"]);
  std::string why = unwritable(out_path);
  if (!why.empty()) {
    std::cerr << "daxlate-place: --out " << args["--out"] << ": cannot write, " << why << "\n";
    return 1;
  }
  std::ofstream report_file(args["--report"]);
  if (!report_file) {
    std::cerr << "daxlate-place: --report " << args["--report"] << ": cannot write\n";
    return 1;
  }
  ReportBuffer buffer(report_file);
  std::ostream report(&buffer);
  auto finish = [&](int status) {
    report.flush();
    report_file.close();
    if (!report_file) {
      std::cerr << "daxlate-place: --report " << args["--report"] << ": cannot write\n";
      return 1;
    }
    if (status == 0) std::cout << buffer.text;
    return status;
  };

  try {
    check_inputs(args);
    Cell cell = read_spice(args["--spice"]);
    read_floorplan(args["--floor"], cell);
    Rules rules = read_rules(args["--rules"]);
    Frame frame = read_frame(args["--frame"]);
    Geometry geometry = derive_geometry(rules, frame, read_footprints(args["--footprints"]));
    check_devices(cell, geometry);

    report << "cell " << cell.name << "\n"
           << "seed " << *seed << "\nrlimit " << *rlimit << "\nguided_orders " << *guided << "\n"
           << "lower_bound_sites " << lower_bound_sites(cell, geometry) << "\n";
    SearchOptions options;
    options.seed = static_cast<unsigned>(*seed);
    options.rlimit = static_cast<unsigned>(*rlimit);
    options.sites_above = static_cast<int>(*sites_above);
    if (args.count("--sites")) options.fixed_sites = static_cast<int>(*fixed_sites);
    if (args.count("--blocked-tracks")) options.blocked_limit = static_cast<int>(*blocked_limit);
    options.guided = static_cast<int>(*guided);
    std::optional<Solution> solution = search_width(cell, geometry, options, report);

    check_solution(cell, geometry, *solution);
    report << "model_check pass\n";
    auto broken = lemma_violations(cell, geometry, *solution);
    if (!broken.empty()) throw std::runtime_error("the model breaks a lemma, " + broken.front());
    report << "lemma_check pass\n";

    write_placement(args["--out"], out_path, placement_json(cell, geometry, *solution));
  } catch (const std::exception& e) {
    std::cerr << "daxlate-place: " << e.what() << "\n";
    report << "error " << e.what() << "\n";
    finish(1);
    return 1;
  }
  return finish(0);
}
