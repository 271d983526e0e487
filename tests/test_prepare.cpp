// ============================================================
// test_prepare.cpp  Kit netlist with out-of-bin clamps re-pointed
// ============================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>

#include "config/Model.h"
#include "netlist/Prepare.h"
#include "netlist/Subckt.h"
#include "util/Text.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kRoot = CUPRING_ROOT;
const std::string kCases = kRoot + "/tests/cases/prepare/";
const std::string kRuns = kRoot + "/build/test-runs/prepare";
const std::string kPad = "sky130_fd_io__top_gpiov2";
const std::string kClamp = "sky130_fd_pr__esd_nfet_g5v0d10v5";

std::string scratch(const std::string& name) {
  fs::path folder = fs::path(kRuns) / "cases" / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

PreparedNetlist prepare_case(const std::string& netlist, const std::string& cell, const std::string& model,
                             const std::string& output) {
  return prepare_netlist(kCases + netlist, cell, kCases + "made_up_models.spice", {model}, output);
}

const PreparedInstance* find_edit(const PreparedNetlist& prepared, const std::string& instance) {
  for (const auto& edit : prepared.edits)
    if (edit.instance == instance) return &edit;
  return nullptr;
}

// Lines of `.subckt name` to `.ends` in a written netlist, "" when absent.
std::string subckt_text(const std::string& text, const std::string& name) {
  std::istringstream in(text);
  std::string line;
  std::string block;
  bool inside = false;
  while (std::getline(in, line)) {
    auto words = split_words(line);
    if (!inside && words.size() >= 2 && lower(words[0]) == ".subckt" && words[1] == name) inside = true;
    if (!inside) continue;
    block += line + "\n";
    if (!words.empty() && lower(words[0]) == ".ends") break;
  }
  return block;
}

// lmin, lmax, wmin, wmax of `.model bin` in a block, continuation and comment lines skipped.
std::map<std::string, double> bin_bounds(const std::string& block, const std::string& bin) {
  std::istringstream in(block);
  std::string line;
  std::string card;
  bool inside = false;
  while (std::getline(in, line)) {
    std::string trimmed = trim(line);
    if (trimmed.empty() || trimmed[0] == '*') continue;
    auto words = split_words(trimmed);
    if (trimmed[0] != '+') {
      if (inside) break;
      inside = words.size() >= 2 && lower(words[0]) == ".model" && words[1] == bin;
    }
    if (inside) card += " " + (trimmed[0] == '+' ? trimmed.substr(1) : trimmed);
  }
  std::map<std::string, double> bounds;
  std::regex pair_re(R"(\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+))", std::regex::icase);
  for (std::sregex_iterator it(card.begin(), card.end(), pair_re), end; it != end; ++it)
    bounds[lower((*it)[1])] = std::stod((*it)[2]);
  return bounds;
}

// Bounds of the widened first bin written for `cell` of made_up_bounds.spice
std::map<std::string, double> widened_bounds(const std::string& cell, PreparedNetlist& prepared) {
  std::string output = scratch(cell) + "/" + cell + ".spice";
  prepared = prepare_case("made_up_bounds.spice", cell, "made_up_nfet", output);
  if (prepared.edits.empty()) return {};
  return bin_bounds(subckt_text(read_file(output), prepared.edits[0].new_model),
                    prepared.edits[0].new_model + "_model.0");
}

std::vector<std::string> edited(const PreparedNetlist& prepared) {
  std::vector<std::string> names;
  for (const auto& edit : prepared.edits) names.push_back(edit.instance);
  std::sort(names.begin(), names.end());
  return names;
}

// Expects `call` to throw InputError whose file is `file`, named in its message.
template <typename Call>
void expect_input_error(Call call, const std::string& file) {
  try {
    call();
    ADD_FAILURE() << "no InputError for " << file;
  } catch (const InputError& error) {
    EXPECT_EQ(error.where().file, file);
    EXPECT_NE(std::string(error.what()).find(file), std::string::npos) << error.what();
  }
}

// ------------------------------------------------------------
// Real kit
// ------------------------------------------------------------
std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  return root && *root ? root : "/opt/pdk";
}

std::string kit_netlist() { return pdk_root() + "/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"; }
std::string kit_models() { return pdk_root() + "/sky130A/libs.tech/combined/continuous/models_fet.spice"; }
std::string kit_library() { return pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice"; }

// Deck for an operating point of the pad: supplies at their voltage, control
// inputs through sources (strong output mode, OUT low), outputs and analog
// pins through 1 Mohm to ground; every port on a node of its own.
std::string pad_deck(const std::string& netlist) {
  const std::map<std::string, double> sources{
      {"VCCD", 1.8},     {"VCCHIB", 1.8},     {"VDDIO", 3.3},    {"VDDIO_Q", 3.3}, {"VDDA", 3.3},
      {"VSWITCH", 3.3},  {"VSSA", 0.0},       {"VSSD", 0.0},     {"VSSIO", 0.0},   {"VSSIO_Q", 0.0},
      {"ENABLE_H", 3.3}, {"HLD_H_N", 3.3},    {"ENABLE_INP_H", 3.3}, {"ENABLE_VDDA_H", 0.0},
      {"ENABLE_VSWITCH_H", 0.0}, {"ENABLE_VDDIO", 1.8}, {"DM[2]", 1.8}, {"DM[1]", 1.8}, {"DM[0]", 0.0},
      {"OE_N", 0.0},     {"OUT", 0.0},        {"INP_DIS", 0.0},  {"HLD_OVR", 0.0}, {"IB_MODE_SEL", 0.0},
      {"VTRIP_SEL", 0.0}, {"SLOW", 0.0},      {"ANALOG_EN", 0.0}, {"ANALOG_POL", 0.0}, {"ANALOG_SEL", 0.0}};
  const std::vector<std::string> loaded{"IN",    "IN_H",          "TIE_HI_ESD",    "TIE_LO_ESD",    "PAD",
                                        "AMUXBUS_A", "AMUXBUS_B", "PAD_A_ESD_0_H", "PAD_A_ESD_1_H", "PAD_A_NOESD_H"};

  SubcktHeader header = read_subckt_header(kit_netlist(), kPad);
  std::ostringstream deck;
  std::ostringstream ties;
  deck << "* " << kPad << " operating point\n"
       << ".lib '" << kit_library() << "' tt\n"
       << ".include '" << netlist << "'\n"
       << "Xpad";
  for (const auto& port : header.ports) {
    std::string node = lower(port);
    for (char& c : node)
      if (c == '[' || c == ']') c = '_';
    deck << " " << node;
    auto source = sources.find(port);
    bool load = std::find(loaded.begin(), loaded.end(), port) != loaded.end();
    if (source != sources.end()) {
      ties << "V_" << node << " " << node << " 0 " << source->second << "\n";
    } else {
      // An unknown port fails the test, not the deck.
      EXPECT_TRUE(load) << "port " << port << " of " << kPad << " has no tie in the test deck";
      ties << "R_" << node << " " << node << " 0 1Meg\n";
    }
  }
  deck << " " << kPad << "\n"
       << ties.str() << ".control\n"
       << "set num_threads=1\n"
       << "op\n"
       << "print v(pad)\n"
       << ".endc\n"
       << ".end\n";
  return deck.str();
}

// Runs `ngspice -b` on the deck; the listing is written next to it as NAME.log.
std::string run_ngspice(const std::string& name, const std::string& deck, double& seconds) {
  fs::create_directories(kRuns);
  std::string deck_path = kRuns + "/" + name + ".sp";
  write_file(deck_path, deck);
  auto start = std::chrono::steady_clock::now();
  std::string listing;
  FILE* pipe = ::popen(("ngspice -b '" + deck_path + "' 2>&1 </dev/null").c_str(), "r");
  if (pipe) {
    char buffer[4096];
    size_t n = 0;
    while ((n = std::fread(buffer, 1, sizeof buffer, pipe)) > 0) listing.append(buffer, n);
    ::pclose(pipe);
  }
  seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  write_file(kRuns + "/" + name + ".log", listing);
  std::cout << "[ ngspice  ] " << name << ": " << seconds << " s, log " << kRuns << "/" << name << ".log\n";
  return listing;
}

bool has_line_starting(const std::string& listing, const std::string& prefix) {
  std::istringstream in(listing);
  std::string line;
  while (std::getline(in, line))
    if (line.rfind(prefix, 0) == 0) return true;
  return false;
}

}  // namespace

// ------------------------------------------------------------
// Made-up kit
// ------------------------------------------------------------
TEST(Prepare, RepointsOnlyInstancesOutsideEveryBin) {
  std::string output = scratch("repoint") + "/made_up_top.spice";
  auto prepared = prepare_case("made_up_netlist.spice", "made_up_top", "made_up_nfet", output);

  EXPECT_EQ(prepared.path, output);
  ASSERT_EQ(prepared.edits.size(), 2u);
  EXPECT_EQ(find_edit(prepared, "XI1"), nullptr) << "XI1 lies inside bin .0";
  const PreparedInstance* wide = find_edit(prepared, "XI2");
  const PreparedInstance* shorter = find_edit(prepared, "XI3");
  ASSERT_NE(wide, nullptr);
  ASSERT_NE(shorter, nullptr);
  EXPECT_EQ(wide->subckt, "made_up_leaf");
  EXPECT_EQ(wide->model, "made_up_nfet");
  EXPECT_DOUBLE_EQ(wide->w, 20.0);  // from the continuation line
  EXPECT_DOUBLE_EQ(wide->l, 1.5);
  EXPECT_DOUBLE_EQ(shorter->w, 5.0);
  EXPECT_DOUBLE_EQ(shorter->l, 0.5);
  EXPECT_EQ(wide->new_model, shorter->new_model);
  EXPECT_NE(wide->new_model, "made_up_nfet");

  std::string text = read_file(output);
  std::string leaf = subckt_text(text, "made_up_leaf");
  EXPECT_NE(leaf.find("XI1 in vgnd vgnd vgnd made_up_nfet m=1"), std::string::npos) << leaf;
  EXPECT_NE(leaf.find("XI2 out vgnd vgnd vgnd " + wide->new_model + " m=1\n+ W=20 L=1.5"), std::string::npos)
      << leaf;
  EXPECT_NE(leaf.find("XI3 out vgnd vgnd vgnd " + wide->new_model + " m=1 w = 5 l = 0.5"), std::string::npos)
      << leaf;
}

TEST(Prepare, GeneratedBinHoldsEveryEditedInstance) {
  std::string output = scratch("bin") + "/made_up_top.spice";
  auto prepared = prepare_case("made_up_netlist.spice", "made_up_top", "made_up_nfet", output);
  ASSERT_FALSE(prepared.edits.empty());
  std::string text = read_file(output);
  std::string copy = subckt_text(text, prepared.edits[0].new_model);
  ASSERT_FALSE(copy.empty()) << text;

  // Models of the copy are renamed; its local parameter and the global one are not.
  std::string model = prepared.edits[0].new_model + "_model";
  EXPECT_NE(copy.find(" " + model + " l = {l}"), std::string::npos) << copy;
  EXPECT_EQ(std::regex_search(copy, std::regex(R"((^|[^\w])made_up_nfet_model\b)")), false) << copy;
  EXPECT_NE(copy.find("+ made_up_nfet_k2_diff = 0.01"), std::string::npos);
  EXPECT_NE(copy.find("{sw_made_up_nfet_vth0+made_up_nfet_k2_diff}"), std::string::npos);

  auto first = bin_bounds(copy, model + ".0");
  ASSERT_EQ(first.size(), 4u) << copy;
  for (const auto& edit : prepared.edits) {
    double w = edit.w * 1e-6;
    double l = edit.l * 1e-6;
    EXPECT_LE(first["wmin"], w) << edit.instance;
    EXPECT_LT(w, first["wmax"]) << edit.instance;
    EXPECT_LE(first["lmin"], l) << edit.instance;
    EXPECT_LT(l, first["lmax"]) << edit.instance;
  }
  // Just enough: the bounds that held every instance are those of the kit.
  EXPECT_DOUBLE_EQ(first["wmin"], 1e-6);
  EXPECT_DOUBLE_EQ(first["lmax"], 2e-6);
  EXPECT_LT(first["wmax"], 20.01e-6);
  EXPECT_GT(first["lmin"], 0.49e-6);

  // The second bin is copied unchanged.
  auto second = bin_bounds(copy, "cupring_made_up_nfet_widened_model.1");
  EXPECT_DOUBLE_EQ(second["lmin"], 2e-6);
  EXPECT_DOUBLE_EQ(second["lmax"], 4e-6);
  EXPECT_DOUBLE_EQ(second["wmin"], 1e-6);
  EXPECT_DOUBLE_EQ(second["wmax"], 1e-5);
}

TEST(Prepare, WritesOnlyTheSubcircuitsUsed) {
  std::string output = scratch("used") + "/made_up_top.spice";
  auto prepared = prepare_case("made_up_netlist.spice", "made_up_top", "made_up_nfet", output);
  EXPECT_EQ(prepared.subckts, (std::vector<std::string>{"made_up_top", "made_up_mid", "made_up_leaf"}));

  std::string text = read_file(output);
  EXPECT_EQ(text.rfind("* made_up_top prepared for ngspice\n", 0), 0u) << text.substr(0, 200);
  EXPECT_NE(text.find(kCases + "made_up_netlist.spice"), std::string::npos);
  EXPECT_NE(text.find(kCases + "made_up_models.spice"), std::string::npos);
  EXPECT_FALSE(subckt_text(text, "made_up_top").empty());
  EXPECT_FALSE(subckt_text(text, "made_up_mid").empty());
  EXPECT_FALSE(subckt_text(text, "made_up_leaf").empty());
  EXPECT_TRUE(subckt_text(text, "made_up_unused").empty());
  EXPECT_EQ(text.find("XI9"), std::string::npos);
  // The kit model itself comes from the model library and is not written.
  EXPECT_TRUE(subckt_text(text, "made_up_nfet").empty());
  EXPECT_FALSE(fs::exists(output + ".tmp"));
}

TEST(Prepare, InputErrorsNameTheFile) {
  std::string folder = scratch("errors");
  std::string netlist = kCases + "made_up_netlist.spice";
  std::string models = kCases + "made_up_models.spice";
  std::string output = folder + "/out.spice";

  expect_input_error([&] { prepare_netlist(kCases + "no_such_netlist.spice", "made_up_top", models,
                                           {"made_up_nfet"}, output); },
                     kCases + "no_such_netlist.spice");
  expect_input_error([&] { prepare_netlist(netlist, "made_up_top", kCases + "no_such_models.spice",
                                           {"made_up_nfet"}, output); },
                     kCases + "no_such_models.spice");
  expect_input_error([&] { prepare_netlist(netlist, "no_such_cell", models, {"made_up_nfet"}, output); },
                     netlist);
  expect_input_error([&] { prepare_netlist(kCases + "made_up_undefined.spice", "made_up_top", models,
                                           {"made_up_nfet"}, output); },
                     kCases + "made_up_undefined.spice");
  expect_input_error([&] { prepare_netlist(netlist, "made_up_top", models, {"binless_nfet"}, output); },
                     models);
  expect_input_error([&] { prepare_netlist(netlist, "made_up_top", models, {"no_such_nfet"}, output); },
                     models);
  EXPECT_FALSE(fs::exists(output));
}

TEST(Prepare, UndefinedSubcircuitNamesItsInstance) {
  try {
    prepare_case("made_up_undefined.spice", "made_up_top", "made_up_nfet", scratch("undefined") + "/out.spice");
    FAIL() << "no InputError";
  } catch (const InputError& error) {
    EXPECT_EQ(error.where().line, 5);
    EXPECT_NE(std::string(error.what()).find("made_up_missing"), std::string::npos) << error.what();
  }
}

TEST(Prepare, OnAMinBoundIsInsideAndJustBelowIsNot) {
  // XE1 has W on wmin and XE3 has L on lmin of bin .0; XE4 has L on lmax of
  // bin .0, which is lmin of bin .1. Only XE2, W 1 nm below wmin, is edited.
  PreparedNetlist prepared;
  auto bounds = widened_bounds("made_up_edges", prepared);
  EXPECT_EQ(edited(prepared), (std::vector<std::string>{"XE2"}));
  ASSERT_EQ(bounds.size(), 4u);
  // wmin to 0.999 um less the 1 nm margin; the others as in the kit.
  EXPECT_NEAR(bounds["wmin"], 0.998e-6, 1e-15);
  EXPECT_NEAR(bounds["wmax"], 10e-6, 1e-15);
  EXPECT_NEAR(bounds["lmin"], 1e-6, 1e-15);
  EXPECT_NEAR(bounds["lmax"], 2e-6, 1e-15);
}

TEST(Prepare, WidenedBoundIsTheFarthestInEitherOrder) {
  // Per bound of bin .0 a near and a far instance: W 20 and 30, W 0.8 and 0.5,
  // L 0.8 and 0.5, L 5 and 6 (um). Each bound goes 1 nm past the far one.
  for (const std::string cell : {"made_up_near_first", "made_up_far_first"}) {
    PreparedNetlist prepared;
    auto bounds = widened_bounds(cell, prepared);
    EXPECT_EQ(edited(prepared), (std::vector<std::string>{"XL1", "XL2", "XL3", "XL4", "XW1", "XW2", "XW3", "XW4"}))
        << cell;
    ASSERT_EQ(bounds.size(), 4u) << cell;
    EXPECT_NEAR(bounds["wmax"], 30.001e-6, 1e-15) << cell;
    EXPECT_NEAR(bounds["wmin"], 0.499e-6, 1e-15) << cell;
    EXPECT_NEAR(bounds["lmin"], 0.499e-6, 1e-15) << cell;
    EXPECT_NEAR(bounds["lmax"], 6.001e-6, 1e-15) << cell;
  }
}

// ------------------------------------------------------------
// Real kit through ngspice (about 20 s each, run one after the other)
// ------------------------------------------------------------
TEST(PrepareKit, UnpreparedPadStopsOnTheClamp) {
  double seconds = 0.0;
  std::string listing = run_ngspice("unprepared", pad_deck(kit_netlist()), seconds);
  RecordProperty("ngspice_seconds", std::to_string(seconds));
  EXPECT_NE(listing.find("could not find a valid modelname"), std::string::npos) << listing;
  EXPECT_NE(listing.find(kClamp), std::string::npos);
  EXPECT_FALSE(has_line_starting(listing, "v(pad) =")) << listing;
}

TEST(PrepareKit, PreparedPadReachesTheOperatingPoint) {
  std::string netlist = kRuns + "/" + kPad + ".spice";
  auto prepared = prepare_netlist(kit_netlist(), kPad, kit_models(), {kClamp}, netlist);
  ASSERT_FALSE(prepared.edits.empty());
  bool clamp = false;
  for (const auto& edit : prepared.edits) {
    EXPECT_EQ(edit.model, kClamp);
    std::cout << "[ edit     ] " << edit.subckt << " " << edit.instance << " w=" << edit.w << " l=" << edit.l
              << " -> " << edit.new_model << "\n";
    clamp = clamp || (edit.subckt == "sky130_fd_io__signal_5_sym_hv_local_5term" && edit.instance == "XI1");
  }
  EXPECT_TRUE(clamp) << "XI1 of sky130_fd_io__signal_5_sym_hv_local_5term is not re-pointed";
  EXPECT_EQ(prepared.subckts.front(), kPad);

  double seconds = 0.0;
  std::string listing = run_ngspice("prepared", pad_deck(netlist), seconds);
  RecordProperty("ngspice_seconds", std::to_string(seconds));
  EXPECT_EQ(listing.find("could not find a valid modelname"), std::string::npos) << listing;
  EXPECT_FALSE(has_line_starting(listing, "Error")) << listing;
  std::smatch match;
  ASSERT_TRUE(std::regex_search(listing, match, std::regex(R"((^|\n)v\(pad\) = (\S+))"))) << listing;
  // Strong output mode with OUT low: the driver holds the pad at ground.
  EXPECT_NEAR(std::stod(match[2]), 0.0, 0.1) << listing;
}
