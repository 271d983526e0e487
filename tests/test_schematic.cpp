// ============================================================
// test_schematic.cpp  Kit schematic with listed layout differences
// ============================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "Support.h"
#include "config/Model.h"
#include "netlist/Schematic.h"
#include "netlist/SpiceReader.h"
#include "util/Text.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/schematic/";
const std::string kRuns = std::string(CUPRING_ROOT) + "/build/test-runs/schematic/";

std::string output(const std::string& name) {
  fs::create_directories(kRuns);
  return kRuns + name;
}

std::string error_of(const std::string& kit, const std::string& list) {
  try {
    write_schematic(kCases + kit, "top", kCases + list, output(list + ".spice"));
  } catch (const InputError& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(Schematic, AppliesEachListedDifference) {
  WrittenSchematic written = write_schematic(kCases + "kit.spice", "top", kCases + "listed.differences",
                                             output("listed.spice"));
  ASSERT_EQ(written.differences.size(), 2u);
  EXPECT_EQ(written.differences[0].cards.size(), 2u);
  EXPECT_EQ(written.differences[0].why, "both ends drawn 0.26 um wide");
  EXPECT_EQ(written.differences[1].cards.size(), 1u);

  // Only the placement named takes the width; the other two keep the kit's
  ASSERT_EQ(written.copies.size(), 1u);
  std::string path = output("listed.spice");
  EXPECT_EQ(card_text(path, written.copies[0], "R1"), "R1 a mid sky130_fd_pr__res_generic_m1 W=0.26 L=0.01");
  EXPECT_EQ(card_text(path, written.copies[0], "R2"), "R2 b mid sky130_fd_pr__res_generic_m1 W=0.26 L=0.01");
  EXPECT_EQ(card_text(path, "link", "R1"), "R1 a mid sky130_fd_pr__res_generic_m1 W=0.66 L=0.01");
  EXPECT_EQ(card_text(path, "pair", "X1"), "X1 in out " + written.copies[0]);
  EXPECT_EQ(card_text(path, "pair", "X2"), "X2 out vss link");
  EXPECT_EQ(card_text(path, "top", "M1"), "M1 out in vss vbody sky130_fd_pr__nfet_01v8 w=1 l=0.15");
}

TEST(Schematic, UnlistedDifferenceStaysInTheKitForm) {
  write_schematic(kCases + "kit.spice", "top", kCases + "listed.differences", output("listed.spice"));
  EXPECT_EQ(card_text(output("listed.spice"), "link", "R2"), "R2 b mid sky130_fd_pr__res_generic_m1 W=0.66 L=0.01");
}

TEST(Schematic, BadRowsFail) {
  EXPECT_NE(error_of("kit.spice", "unknown_path.differences").find("unknown_path.differences:1"), std::string::npos);
  EXPECT_NE(error_of("kit.spice", "unknown_path.differences").find("has no instance X9"), std::string::npos);
  EXPECT_NE(error_of("kit.spice", "unchanged.differences").find("already has W=0.66"), std::string::npos);
  EXPECT_NE(error_of("kit.spice", "no_reason.differences").find("WHAT WHERE WHY"), std::string::npos);
}

TEST(Schematic, MissingKitFileFails) {
  EXPECT_NE(error_of("no_such_kit.spice", "listed.differences").find("cannot read kit netlist"), std::string::npos);
}
