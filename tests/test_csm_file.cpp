// ============================================================
// test_csm_file.cpp  CSM model file round trip and rejections
// ============================================================
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "csm/ModelFile.h"
#include "util/Text.h"

using namespace cupring;
using json = nlohmann::json;
namespace fs = std::filesystem;

namespace {

const fs::path kRuns = fs::path(CUPRING_ROOT) / "build" / "test-runs" / "csm_file";

// ============================================================
// Model
// ============================================================

// Table with values that differ at every point and round in no format
CsmTable table(const std::vector<std::string>& axes, const std::vector<std::vector<double>>& grids,
               const std::string& unit, double scale) {
  CsmTable out{axes, grids, {}, unit};
  size_t points = 1;
  for (const auto& grid : grids) points *= grid.size();
  for (size_t k = 0; k < points; ++k) out.values.push_back(scale * (std::sin(1.7 * k + 0.3) + 1e-3 * k));
  return out;
}

// Two internal nodes, x1 and x2, and an output segment on out gated by both
CsmModel two_stage_model() {
  CsmModel model;
  model.cell = "sky130_fd_sc_hd__nand2_1";
  model.arc = "A-Y";
  model.corner = "tt_025C_1v80";
  model.swings = {{"in", {0.0, 1.8}}, {"out", {0.0, 1.8}}, {"x1", {0.05, 1.75}}, {"x2", {-0.1, 1.8}}};
  model.delay_level = 0.5;
  model.slew_low = 0.2;
  model.slew_high = 0.8;
  model.internal_nodes = {"x1", "x2"};

  std::vector<double> node4 = {0.0, 0.3, 0.95, 1.8};
  std::vector<double> in3 = {0.0, 0.7, 1.8};
  std::vector<double> in5 = {-0.2, 0.1, 0.45, 1.1, 2.0};
  model.stages.push_back({"x1", {"in"}, table({"x1", "in"}, {node4, in3}, "A", 1.1e-4),
                          {{"x1", table({"x1", "in"}, {node4, in3}, "C", 2.3e-15)},
                           {"in", table({"in"}, {in5}, "C", 3.7e-16)}}});
  model.stages.push_back(
      {"x2", {"x1"}, table({"x2", "x1"}, {in3, in5}, "A", 4.3e-5), {{"x2", table({"x2"}, {node4}, "C", 1.9e-15)}}});
  model.stages.push_back({"out", {"x2", "x1"}, table({"out", "x2", "x1"}, {node4, {0.0, 1.8}, in3}, "A", 6.1e-4),
                          {{"out", table({"out", "x2"}, {node4, {0.2, 1.6}}, "C", 5.3e-15)}}});

  model.input_charge = {"in", table({"in"}, {{0.0, 0.25, 0.5, 0.9, 1.3, 1.8}}, "C", 7.1e-16)};
  std::vector<double>& odd = model.input_charge.table.values;
  odd[1] = 1.0 / 3.0;
  odd[2] = std::nextafter(1.0, 2.0);
  odd[3] = std::numeric_limits<double>::denorm_min();
  odd[4] = -std::numeric_limits<double>::min();
  model.latency_node = "x1";
  model.latency_capacitance = 1.234567890123457e-15;
  model.charges_held = {"in gate", "out drain"};
  model.supplies.push_back({"VPWR", table({"out", "in"}, {node4, in3}, "A", -2.9e-4), table({"in", "out"}, {in3, node4}, "C", -3.1e-15)});
  model.supplies.push_back({"VGND", table({"out", "in"}, {node4, in3}, "A", 2.7e-4), table({"in", "out"}, {in3, node4}, "C", 1.3e-15)});
  model.deck_hashes = {{"input_charge", "4b1e0c9d"}, {"stages[0].current", "a3f27710"}};
  return model;
}

void expect_same(const CsmTable& a, const CsmTable& b) {
  EXPECT_EQ(a.axes, b.axes);
  EXPECT_EQ(a.grids, b.grids);
  EXPECT_EQ(a.unit, b.unit);
  EXPECT_EQ(a.values, b.values);
}

void expect_same(const CsmCharge& a, const CsmCharge& b) {
  EXPECT_EQ(a.terminal, b.terminal);
  expect_same(a.table, b.table);
}

// Message of the error reading `path` throws, or "" when it reads
std::string read_error(const std::string& path) {
  try {
    read_csm_model(path);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

// Written model as parsed JSON, the start of every edit
json written_model() {
  std::string path = (kRuns / "base.csm.json").string();
  write_csm_model(two_stage_model(), path, "cupring test_csm_file");
  return json::parse(read_file(path));
}

// JSON holds no infinity, so an edit marks a number "INFINITE" and the text gets 1e999
std::string write_edit(const json& edited, const std::string& name) {
  std::string text = edited.dump(2);
  for (size_t at; (at = text.find("\"INFINITE\"")) != std::string::npos;) text.replace(at, 10, "1e999");
  std::string path = (kRuns / name).string();
  write_file(path, text);
  return path;
}

// ============================================================
// Round trip
// ============================================================

TEST(CsmFile, RoundTripIsExact) {
  CsmModel model = two_stage_model();
  std::string path = (kRuns / "round_trip.csm.json").string();
  write_csm_model(model, path, "cupring test_csm_file");
  CsmModel back = read_csm_model(path);

  EXPECT_EQ(back.cell, model.cell);
  EXPECT_EQ(back.arc, model.arc);
  EXPECT_EQ(back.corner, model.corner);
  EXPECT_EQ(back.swings, model.swings);
  EXPECT_EQ(back.delay_level, model.delay_level);
  EXPECT_EQ(back.slew_low, model.slew_low);
  EXPECT_EQ(back.slew_high, model.slew_high);
  EXPECT_EQ(back.internal_nodes, model.internal_nodes);
  ASSERT_EQ(back.stages.size(), model.stages.size());
  for (size_t s = 0; s < model.stages.size(); ++s) {
    SCOPED_TRACE("stage " + std::to_string(s));
    EXPECT_EQ(back.stages[s].node, model.stages[s].node);
    EXPECT_EQ(back.stages[s].fan_in, model.stages[s].fan_in);
    expect_same(back.stages[s].current, model.stages[s].current);
    ASSERT_EQ(back.stages[s].charges.size(), model.stages[s].charges.size());
    for (size_t c = 0; c < model.stages[s].charges.size(); ++c)
      expect_same(back.stages[s].charges[c], model.stages[s].charges[c]);
  }
  expect_same(back.input_charge, model.input_charge);
  EXPECT_EQ(back.latency_node, model.latency_node);
  EXPECT_EQ(back.latency_capacitance, model.latency_capacitance);
  EXPECT_EQ(back.charges_held, model.charges_held);
  ASSERT_EQ(back.supplies.size(), model.supplies.size());
  for (size_t k = 0; k < model.supplies.size(); ++k) {
    EXPECT_EQ(back.supplies[k].rail, model.supplies[k].rail);
    expect_same(back.supplies[k].current, model.supplies[k].current);
    expect_same(back.supplies[k].charge, model.supplies[k].charge);
  }
  EXPECT_EQ(back.deck_hashes, model.deck_hashes);

  // Tag and generator
  json file = json::parse(read_file(path));
  EXPECT_EQ(file["format"], "cupring-csm 1");
  EXPECT_EQ(file["generator"], "cupring test_csm_file");
}

TEST(CsmFile, WriterCreatesFolders) {
  fs::remove_all(kRuns / "nested");
  std::string path = (kRuns / "nested" / "deeper" / "m.csm.json").string();
  write_csm_model(two_stage_model(), path, "cupring test_csm_file");
  EXPECT_EQ(read_csm_model(path).cell, "sky130_fd_sc_hd__nand2_1");
}

// The reader's checks run before writing, so no file is left behind
TEST(CsmFile, WriterRefusesWhatTheReaderRefuses) {
  std::string path = (kRuns / "refused.csm.json").string();
  fs::remove(path);

  CsmModel nan_value = two_stage_model();
  nan_value.stages[1].current.values[4] = std::nan("");
  try {
    write_csm_model(nan_value, path, "cupring test_csm_file");
    ADD_FAILURE() << "NaN value written";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("stages[1].current.values[4]: not finite"), std::string::npos)
        << error.what();
  }

  try {
    write_csm_model(two_stage_model(), path, "");
    ADD_FAILURE() << "empty generator written";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("generator: empty"), std::string::npos) << error.what();
  }
  EXPECT_FALSE(fs::exists(path));
}

// ============================================================
// Rejections
// ============================================================

TEST(CsmFile, UnreadableFileFails) {
  std::string path = (kRuns / "absent.csm.json").string();
  fs::remove(path);
  EXPECT_NE(read_error(path).find(path), std::string::npos);
}

TEST(CsmFile, TextThatIsNotJsonFails) {
  for (const std::string text : {"", "{\"format\": \"cupring-csm 1\",", "format = cupring-csm 1"}) {
    std::string path = (kRuns / "not_json.csm.json").string();
    write_file(path, text);
    std::string error = read_error(path);
    EXPECT_NE(error.find(path + ": not JSON"), std::string::npos) << text << " gave: " << error;
  }
}

struct Rejection {
  const char* description;
  std::function<void(json&)> edit;
  std::vector<std::string> words;
};

TEST(CsmFile, EditedFilesAreRejectedAtTheirField) {
  // Tables whose grids and values agree, so only the axis count is at fault
  json four_axes = {{"axes", {"in", "in", "in", "in"}},
                    {"grids", {{0.0, 1.8}, {0.0, 1.8}, {0.0, 1.8}, {0.0, 1.8}}},
                    {"unit", "C"},
                    {"values", std::vector<double>(16, 1e-15)}};
  json no_axes = {{"axes", json::array()}, {"grids", json::array()}, {"unit", "C"}, {"values", {1e-15}}};

  const std::vector<Rejection> cases = {
      // Tag, names and types
      {"wrong format tag", [](json& j) { j["format"] = "cupring-csm 2"; }, {"format:", "cupring-csm 2"}},
      {"empty generator", [](json& j) { j["generator"] = ""; }, {"generator: empty"}},
      {"top level not an object", [](json& j) { j = json::array(); }, {"top level: expected an object"}},
      {"missing corner", [](json& j) { j.erase("corner"); }, {"corner: missing"}},
      {"missing table unit", [](json& j) { j["stages"][1]["current"].erase("unit"); },
       {"stages[1].current.unit: missing"}},
      {"missing latency capacitance", [](json& j) { j["latency"].erase("capacitance"); },
       {"latency.capacitance: missing"}},
      {"missing deck hashes", [](json& j) { j.erase("deck_hashes"); }, {"deck_hashes: missing"}},
      {"missing supplies", [](json& j) { j.erase("supplies"); }, {"supplies: missing"}},
      {"supplies as an object", [](json& j) { j["supplies"] = json::object(); }, {"supplies: expected an array"}},
      {"missing supply charge", [](json& j) { j["supplies"][1].erase("charge"); }, {"supplies[1].charge: missing"}},
      {"empty rail", [](json& j) { j["supplies"][0]["rail"] = ""; }, {"supplies[0].rail: empty"}},
      {"rail twice", [](json& j) { j["supplies"][1]["rail"] = "VPWR"; }, {"supplies[1].rail:", "listed twice"}},
      {"supply current in coulombs", [](json& j) { j["supplies"][0]["current"]["unit"] = "C"; },
       {"supplies[0].current.unit:"}},
      {"supply charge on an unknown node", [](json& j) { j["supplies"][1]["charge"]["axes"][0] = "vdd"; },
       {"supplies[1].charge.axes[0]:", "neither in, out nor an internal node"}},
      {"cell as a number", [](json& j) { j["cell"] = 5; }, {"cell: expected a string"}},
      {"fan-in as a string", [](json& j) { j["stages"][0]["fan_in"] = "in"; },
       {"stages[0].fan_in: expected an array"}},
      {"value as a string", [](json& j) { j["stages"][1]["current"]["values"][2] = "0.5"; },
       {"stages[1].current.values[2]: expected a number"}},
      {"thresholds as an array", [](json& j) { j["thresholds"] = {0.5, 0.2, 0.8}; },
       {"thresholds: expected an object"}},
      {"swings as an array", [](json& j) { j["swings"] = json::array(); }, {"swings: expected an object"}},
      {"hash as a number", [](json& j) { j["deck_hashes"]["input_charge"] = 12; },
       {"deck_hashes.input_charge: expected a string"}},

      // Numbers beyond a double
      {"infinite value", [](json& j) { j["stages"][1]["current"]["values"][3] = "INFINITE"; },
       {"stages[1].current.values[3]: not finite"}},
      {"infinite grid point", [](json& j) { j["input_charge"]["table"]["grids"][0][1] = "INFINITE"; },
       {"input_charge.table.grids[0][1]: not finite"}},
      {"infinite capacitance", [](json& j) { j["latency"]["capacitance"] = "INFINITE"; },
       {"latency.capacitance: not finite"}},
      {"infinite swing", [](json& j) { j["swings"]["out"][1] = "INFINITE"; }, {"swings.out[1]: not finite"}},

      // Grids and values
      {"empty grid", [](json& j) { j["stages"][0]["current"]["grids"][1] = json::array(); },
       {"stages[0].current.grids[1]: empty"}},
      {"grid point repeated",
       [](json& j) {
         auto& grid = j["stages"][0]["current"]["grids"][0];
         grid[2] = grid[1];
       },
       {"stages[0].current.grids[0][2]:", "does not rise"}},
      {"grid falling", [](json& j) { j["input_charge"]["table"]["grids"][0][5] = 1.2; },
       {"input_charge.table.grids[0][5]:", "does not rise above 1.3"}},
      {"one value short", [](json& j) { j["stages"][1]["current"]["values"].erase(14); },
       {"stages[1].current.values: 14 values for 3 x 5 grid points"}},
      {"one value over", [](json& j) { j["stages"][2]["current"]["values"].push_back(0.0); },
       {"stages[2].current.values: 25 values for 4 x 2 x 3 grid points"}},
      {"more grids than axes", [](json& j) { j["stages"][0]["charges"][1]["table"]["grids"].push_back({0.0, 1.0}); },
       {"stages[0].charges[1].table.grids: 2 grids for 1 axis"}},
      {"fewer grids than axes", [](json& j) { j["stages"][0]["current"]["grids"].erase(1); },
       {"stages[0].current.grids: 1 grid for 2 axes"}},
      {"four axes", [&](json& j) { j["input_charge"]["table"] = four_axes; },
       {"input_charge.table.axes: 4 axes, expected 1 to 3"}},
      {"no axes", [&](json& j) { j["input_charge"]["table"] = no_axes; },
       {"input_charge.table.axes: 0 axes, expected 1 to 3"}},

      // Nodes
      {"current axes out of order",
       [](json& j) {
         auto& axes = j["stages"][2]["current"]["axes"];
         std::swap(axes[1], axes[2]);
       },
       {"stages[2].current.axes: (out, x1, x2) where (out, x2, x1) expected"}},
      {"current axes without the node", [](json& j) { j["stages"][1]["current"]["axes"][0] = "x1"; },
       {"stages[1].current.axes: (x1, x1) where (x2, x1) expected"}},
      {"three fan-in nodes", [](json& j) { j["stages"][2]["fan_in"].push_back("in"); },
       {"stages[2].fan_in: 3 nodes, at most 2"}},
      {"unknown fan-in node", [](json& j) { j["stages"][0]["fan_in"][0] = "x9"; },
       {"stages[0].fan_in[0]:", "\"x9\" is neither in, out nor an internal node"}},
      {"unknown axis node", [](json& j) { j["stages"][0]["charges"][0]["table"]["axes"][1] = "vdd"; },
       {"stages[0].charges[0].table.axes[1]:", "\"vdd\""}},
      {"unknown charge terminal", [](json& j) { j["stages"][2]["charges"][0]["terminal"] = "vss"; },
       {"stages[2].charges[0].terminal:", "\"vss\""}},
      {"stage on in", [](json& j) { j["stages"][0]["node"] = "in"; },
       {"stages[0].node:", "\"in\" is neither out nor an internal node"}},
      {"stage on an unknown node", [](json& j) { j["stages"][1]["node"] = "x3"; }, {"stages[1].node:", "\"x3\""}},
      {"latency on out", [](json& j) { j["latency"]["node"] = "out"; },
       {"latency.node:", "\"out\" is not an internal node"}},

      // Units and limits
      {"current in mA", [](json& j) { j["stages"][0]["current"]["unit"] = "mA"; },
       {"stages[0].current.unit:", "\"mA\", expected \"A\""}},
      {"charge in A", [](json& j) { j["input_charge"]["table"]["unit"] = "A"; },
       {"input_charge.table.unit:", "\"A\", expected \"C\""}},
      {"swing low equal to high", [](json& j) { j["swings"]["x1"] = {1.75, 1.75}; },
       {"swings.x1:", "low 1.75 V is not below high 1.75 V"}},
      {"swing of three numbers", [](json& j) { j["swings"]["out"].push_back(3.3); },
       {"swings.out: 3 numbers"}},
      {"negative latency capacitance", [](json& j) { j["latency"]["capacitance"] = -1e-18; },
       {"latency.capacitance: negative"}},
  };

  json base = written_model();
  for (size_t i = 0; i < cases.size(); ++i) {
    SCOPED_TRACE(cases[i].description);
    json edited = base;
    cases[i].edit(edited);
    std::string path = write_edit(edited, "rejection_" + std::to_string(i) + ".csm.json");
    std::string error = read_error(path);
    ASSERT_FALSE(error.empty()) << "read without error";
    EXPECT_EQ(error.rfind(path + ": ", 0), 0u) << error;
    for (const std::string& word : cases[i].words) EXPECT_NE(error.find(word), std::string::npos) << error;
  }
}

// Limits reached but not passed
TEST(CsmFile, EditsAtTheLimitsRead) {
  const std::vector<std::pair<const char*, std::function<void(json&)>>> cases = {
      {"no latency stage",
       [](json& j) {
         j["latency"]["node"] = "";
         j["latency"]["capacitance"] = 0;
       }},
      {"axis of one point",
       [](json& j) {
         j["stages"][0]["charges"][1]["table"]["grids"][0] = {0.9};
         j["stages"][0]["charges"][1]["table"]["values"] = {2e-16};
       }},
      {"stage without fan-in",
       [](json& j) {
         j["stages"][1]["fan_in"] = json::array();
         j["stages"][1]["current"]["axes"] = {"x2"};
         j["stages"][1]["current"]["grids"] = {{0.0, 1.8}};
         j["stages"][1]["current"]["values"] = {1e-5, -1e-5};
       }},
      {"fan-in from out",
       [](json& j) {
         j["stages"][1]["fan_in"][0] = "out";
         j["stages"][1]["current"]["axes"][1] = "out";
       }},
  };

  json base = written_model();
  for (size_t i = 0; i < cases.size(); ++i) {
    SCOPED_TRACE(cases[i].first);
    json edited = base;
    cases[i].second(edited);
    std::string path = write_edit(edited, "limit_" + std::to_string(i) + ".csm.json");
    EXPECT_EQ(read_error(path), "");
  }
}

}  // namespace
