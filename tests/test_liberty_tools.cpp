// ============================================================
// test_liberty_tools.cpp  Written Liberty read by OpenSTA and Yosys
// ============================================================
#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>

#include "Support.h"
#include "writer/Liberty.h"

using namespace cupring;
namespace fs = std::filesystem;

namespace {

std::string inverter_liberty() {
  KitHeader kit = sky130_like_kit();

  OperatingCondition corner;
  corner.name = "tt";
  corner.supplies = {{"vdd", 1.8}};
  corner.grounds = {{"vss", 0.0}};
  corner.temperature = 25.0;
  corner.has_temperature = true;

  Cell cell;
  cell.name = "inv_test";
  cell.inst_path = "cells/inv_test.inst";
  cell.ports = {{"A", PortClass::Input, "core", "", {}},    {"Y", PortClass::Output, "core", "", {}},
                {"VPWR", PortClass::Supply, "", "vdd", {}}, {"VGND", PortClass::Ground, "", "vss", {}},
                {"VPB", PortClass::Supply, "", "vdd", {}},  {"VNB", PortClass::Ground, "", "vss", {}},
                {"TIE", PortClass::Tie, "", "vss", {}}};
  cell.functions["Y"] = "!A";

  auto table = [](std::vector<std::vector<double>> values) {
    return NldmTable{{1e-11, 1e-9}, {1e-15, 1e-12}, std::move(values)};
  };
  NldmArc arc{"A", "Y", "negative_unate", "", "", table({{1e-11, 2e-10}, {3e-10, 1e-9}}),
              table({{2e-11, 1.5e-10}, {2.5e-10, 8e-10}}), table({{3e-11, 1.2e-9}, {6e-10, 9e-10}}),
              table({{2e-11, 3e-10}, {7e-10, 5e-10}})};
  CellResult result{"inv_test", "tt", 3.75, {arc}, {{"A", 2e-15, 4e-15}}};
  return write_liberty(kit, corner, cell, result, "cupring test_liberty_tools");
}

fs::path scratch_dir() {
  fs::path dir = fs::temp_directory_path() / ("cupring_liberty_tools_" + std::to_string(::getpid()));
  fs::create_directories(dir);
  return dir;
}

void write_file(const fs::path& path, const std::string& text) {
  std::ofstream out(path);
  out << text;
  ASSERT_TRUE(out.good()) << path;
}

// Runs command through the shell; returns its exit code and fills output with stdout and stderr.
int run(const std::string& command, std::string& output) {
  FILE* pipe = ::popen((command + " 2>&1").c_str(), "r");
  if (!pipe) return -1;
  char buf[4096];
  size_t n = 0;
  while ((n = std::fread(buf, 1, sizeof buf, pipe)) > 0) output.append(buf, n);
  int status = ::pclose(pipe);
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace

TEST(LibertyTools, OpenStaReadsWithoutWarning) {
  fs::path dir = scratch_dir();
  fs::path lib = dir / "inv_test__tt.lib";
  fs::path script = dir / "read.tcl";
  write_file(lib, inverter_liberty());
  write_file(script, "read_liberty " + lib.string() + "\n" +
                         "puts \"cells: [llength [get_lib_cells inv_test__tt/*]]\"\n" + "exit\n");
  std::string output;
  int code = run("sta -no_init -no_splash -exit " + script.string(), output);
  EXPECT_EQ(code, 0) << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos) << output;
  EXPECT_EQ(output.find("Error"), std::string::npos) << output;
  EXPECT_NE(output.find("cells: 1"), std::string::npos) << output;
  fs::remove_all(dir);
}

TEST(LibertyTools, YosysReadsLibrary) {
  fs::path dir = scratch_dir();
  fs::path lib = dir / "inv_test__tt.lib";
  write_file(lib, inverter_liberty());
  std::string output;
  int code = run("yosys -q -p \"read_liberty -lib " + lib.string() + "\"", output);
  EXPECT_EQ(code, 0) << output;
  EXPECT_EQ(output.find("ERROR"), std::string::npos) << output;
  fs::remove_all(dir);
}
