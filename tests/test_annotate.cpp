// ============================================================
// test_annotate.cpp  Prepared netlist back-annotated from its extraction
// ============================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "Support.h"
#include "config/Model.h"
#include "netlist/Annotate.h"
#include "netlist/SpiceReader.h"
#include "util/Text.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/annotate/";
const std::string kRuns = std::string(CUPRING_ROOT) + "/build/test-runs/annotate/";

std::string output(const std::string& name) {
  fs::create_directories(kRuns);
  return kRuns + name;
}

AnnotatedNetlist annotate(const std::string& extracted, const std::string& name) {
  return annotate_netlist(kCases + extracted, kCases + "schematic.spice", kCases + "prepared.spice", "nokit__top",
                          output(name));
}

std::string error_of(const std::string& extracted) {
  try {
    annotate(extracted, extracted);
  } catch (const InputError& error) {
    return error.what();
  }
  return "";
}

}  // namespace

// Both inverters hold a local net n1 whose capacitance differs (0.75 fF and
// 1.25 fF), so nokit__inv is written twice and each X line names its own.
TEST(Annotate, WritesOneCopyPerDistinctPlacement) {
  AnnotatedNetlist annotated = annotate("extracted.spice", "copies.spice");
  std::string path = output("copies.spice");
  ASSERT_EQ(annotated.copies.size(), 2u);
  EXPECT_EQ(annotated.copies[0], "nokit__inv__ann1");
  EXPECT_EQ(annotated.copies[1], "nokit__inv__ann2");
  EXPECT_EQ(card_text(path, "nokit__top", "Xb1"), "Xb1 IN mid VDD VSS nokit__inv__ann1");
  EXPECT_EQ(card_text(path, "nokit__top", "Xb2"), "Xb2 mid OUT VDD VSS nokit__inv__ann2");
  EXPECT_EQ(card_text(path, "nokit__inv", "XN1"), "") << "the shared original is replaced by its copies";

  // n1 of Xb1: C3 0.5 + C4 0.25; n1 of Xb2: C3 0.5 + C5 0.75
  EXPECT_EQ(card_text(path, "nokit__inv__ann1", "Cann1"), "Cann1 n1 0 0.75f");
  EXPECT_EQ(card_text(path, "nokit__inv__ann2", "Cann1"), "Cann1 n1 0 1.25f");

  // Top nets in order of appearance: IN 1; OUT 3 + 0.4; VDD 0.25 + 0.75 + 0.3;
  // VSS 1 + 2 + 3 + 0.125; mid 2 + 0.1; link 0.125
  EXPECT_EQ(card_text(path, "nokit__top", "Cann1"), "Cann1 IN 0 1f");
  EXPECT_EQ(card_text(path, "nokit__top", "Cann2"), "Cann2 OUT 0 3.4f");
  EXPECT_EQ(card_text(path, "nokit__top", "Cann3"), "Cann3 VDD 0 1.3f");
  EXPECT_EQ(card_text(path, "nokit__top", "Cann4"), "Cann4 VSS 0 6.125f");
  EXPECT_EQ(card_text(path, "nokit__top", "Cann5"), "Cann5 mid 0 2.1f");
  EXPECT_EQ(card_text(path, "nokit__top", "Cann6"), "Cann6 link 0 0.125f");
  EXPECT_EQ(annotated.capacitors, 8);
  EXPECT_EQ(annotated.top_nets.at("OUT"), 3400000000);
}

// net_9_9 is touched only by C8 (0.4 fF to OUT) and C9 (0.1 fF to mid) and a
// float tie to node 0; tap (0.3 fF) has no place in the prepared netlist.
TEST(Annotate, FoldsCapacitorOnlyPiecesAndCountsWhatIsNotPlaced) {
  AnnotatedNetlist annotated = annotate("extracted.spice", "folded.spice");
  EXPECT_EQ(annotated.folded, 1);
  EXPECT_EQ(annotated.folded_total, 500000000);
  EXPECT_EQ(annotated.ties, 1);
  EXPECT_EQ(annotated.not_placed, 1);
  EXPECT_EQ(annotated.not_placed_total, 300000000);

  // Ten capacitors of 8.425 fF, each counted at both ends
  EXPECT_EQ(annotated.extracted_total, 16850000000);
  EXPECT_EQ(annotated.annotated_total, 16050000000);
  EXPECT_EQ(annotated.top_nets.at("mid"), 2100000000);
  EXPECT_EQ(annotated.top_nets.count("net_9_9"), 0u);
}

// X1 has its drain on mid and X2 its source, so by net mid holds
// ad(X1) + as(X2) = 0.4 + 0.8 and pd 2 + 4, VSS holds 0.6 + 0.2 and 3 + 1.
// XN1 (w 1, m 1) takes a quarter and XN2 (w 1.5, m 2) three quarters, halved per unit.
TEST(Annotate, AssignsJunctionGeometryByNetAndWidth) {
  AnnotatedNetlist annotated = annotate("extracted.spice", "geometry.spice");
  std::string path = output("geometry.spice");
  EXPECT_EQ(card_text(path, "nokit__inv__ann1", "XN1"),
            "XN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.2 pd=1.5 ps=1");
  EXPECT_EQ(card_text(path, "nokit__inv__ann1", "XN2"),
            "XN2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 ad=0.45 as=0.3 pd=2.25 ps=1.5");

  // One device each: the pull-up chain keeps its own numbers, whatever the prepared width
  EXPECT_EQ(card_text(path, "nokit__inv__ann1", "XP1"),
            "XP1 Y A n1 VPWR sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.5 as=0.25 pd=3 ps=1.5");
  EXPECT_EQ(card_text(path, "nokit__inv__ann2", "XN1"),
            "XN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.25 as=0.25 pd=1.25 ps=1.25");
  EXPECT_EQ(annotated.mos_groups, 6);
  EXPECT_EQ(annotated.mos_devices, 8);
}

// net_5_5_m1 hangs off OUT through R8; the only metal-1 resistor of the
// schematic on OUT is Rlink, so it is link.
TEST(Annotate, MapsPlaceNameThroughResistor) {
  AnnotatedNetlist annotated = annotate("extracted.spice", "propagation.spice");
  EXPECT_EQ(annotated.extracted_nets, 10);
  EXPECT_EQ(annotated.by_name, 7);
  EXPECT_EQ(annotated.by_case, 1);  // XB2_N1
  EXPECT_EQ(annotated.by_propagation, 1);
  EXPECT_EQ(annotated.by_elimination, 0);
  EXPECT_EQ(annotated.chosen, 0);
  EXPECT_EQ(annotated.top_nets.at("link"), 125000000);
}

// gnd_a and gnd_b both map to the schematic's node 0 through X1. Node 0 is
// ground, not a net whose extracted pieces need a link, so nothing is shared.
TEST(Annotate, NetsMappedToNodeZeroAreNotShared) {
  AnnotatedNetlist annotated = annotate_netlist(kCases + "ground_extracted.spice", kCases + "ground_schematic.spice",
                                                kCases + "ground_schematic.spice", "nokit__top", output("ground.spice"));
  EXPECT_EQ(annotated.by_propagation, 2);
  EXPECT_EQ(annotated.shared, 0);
  EXPECT_EQ(read_file(annotated.report).find(" <- "), std::string::npos) << read_file(annotated.report);
  EXPECT_EQ(card_text(output("ground.spice"), "nokit__top", "XN1"),
            "XN1 OUT IN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.2 pd=1.5 ps=1");
}

TEST(Annotate, UnmappedNetOnDeviceFailsNamingIt) {
  std::string error = error_of("unmapped.spice");
  EXPECT_NE(error.find("unmapped.spice:12"), std::string::npos) << error;
  EXPECT_NE(error.find("net_7_7"), std::string::npos) << error;
  EXPECT_NE(error.find("X11"), std::string::npos) << error;
  EXPECT_FALSE(fs::exists(output("unmapped.spice")));
}

TEST(Annotate, ConservationHoldsToTheYoctofarad) {
  EXPECT_NO_THROW(check_conservation(16850000000, 500000000, 300000000, 16050000000));
  EXPECT_THROW(check_conservation(16850000000, 500000000, 300000000, 16050000001), std::runtime_error);
  EXPECT_THROW(check_conservation(16850000000, 500000000, 300000000, 16049999999), std::runtime_error);
  try {
    check_conservation(16850000000, 500000000, 300000000, 16050000001);
  } catch (const std::runtime_error& error) {
    std::string text = error.what();
    EXPECT_NE(text.find("16.050000001f"), std::string::npos) << text;
    EXPECT_NE(text.find("16.85f"), std::string::npos) << text;
  }
}

TEST(Annotate, MissingOrGarbledInputFailsWithFileAndLine) {
  std::string error = error_of("absent.spice");
  EXPECT_NE(error.find(kCases + "absent.spice"), std::string::npos) << error;

  error = error_of("bad_value.spice");
  EXPECT_NE(error.find("bad_value.spice:4"), std::string::npos) << error;
  EXPECT_NE(error.find("C2 value 'two' is no number"), std::string::npos) << error;
}
