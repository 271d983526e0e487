// ============================================================
// test_reduce.cpp  Lossless capacitor reduction
// ============================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "config/Model.h"
#include "netlist/Reduce.h"
#include "util/Text.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/reduce/";
const std::string kRuns = std::string(CUPRING_ROOT) + "/build/test-runs/reduce/";

std::string output(const std::string& name) {
  fs::create_directories(kRuns);
  return kRuns + name;
}

std::string error_of(const std::string& input) {
  try {
    reduce_capacitors(kCases + input, output(input));
  } catch (const InputError& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(Reduce, ParsesValuesExactly) {
  Yoctofarads value = 0;
  ASSERT_TRUE(parse_capacitance("0.00965f", value));
  EXPECT_EQ(value, 9650000);
  ASSERT_TRUE(parse_capacitance("2e-15", value));
  EXPECT_EQ(value, 2000000000);
  ASSERT_TRUE(parse_capacitance("3p", value));
  EXPECT_EQ(value, 3000000000000);
  ASSERT_TRUE(parse_capacitance("0", value));
  EXPECT_EQ(value, 0);
  EXPECT_FALSE(parse_capacitance("abc", value));
  EXPECT_FALSE(parse_capacitance("1x", value));
  EXPECT_EQ(capacitance_text(1750000000), "1.75f");
  EXPECT_EQ(capacitance_text(10000), "0.00001f");
}

TEST(Reduce, DropsZerosAndMergesPairsInEitherOrder) {
  ReducedNetlist reduced = reduce_capacitors(kCases + "pairs.spice", output("pairs.spice"));
  EXPECT_EQ(reduced.before, 7);
  EXPECT_EQ(reduced.zero, 1);
  EXPECT_EQ(reduced.merged, 3);
  EXPECT_EQ(reduced.after, 3);
  EXPECT_EQ(reduced.total_before, reduced.total_after);
  EXPECT_EQ(capacitance_text(reduced.total_after), "3004.25001f");

  std::string text = read_file(output("pairs.spice"));
  EXPECT_NE(text.find("C1 a b 1.75001f\n"), std::string::npos) << text;
  EXPECT_NE(text.find("C4 c d 3002f\n"), std::string::npos) << text;
  EXPECT_NE(text.find("C7 c a 0.5f\n"), std::string::npos) << text;
  EXPECT_EQ(text.find("C3 "), std::string::npos);
  EXPECT_EQ(text.find("C6 "), std::string::npos);
  EXPECT_NE(text.find("R1 a d 10\n"), std::string::npos);

  // Read back, the written netlist holds the same total
  ReducedNetlist again = reduce_capacitors(output("pairs.spice"), output("pairs_again.spice"));
  EXPECT_EQ(again.total_before, reduced.total_before);
  EXPECT_EQ(again.before, 3);
  EXPECT_EQ(again.merged, 0);
}

TEST(Reduce, GarbledCapacitorFailsNamingItsLine) {
  EXPECT_NE(error_of("missing_value.spice").find("missing_value.spice:3"), std::string::npos)
      << error_of("missing_value.spice");
  EXPECT_NE(error_of("missing_value.spice").find("C2 has no value"), std::string::npos);
  EXPECT_NE(error_of("not_a_number.spice").find("not_a_number.spice:3"), std::string::npos)
      << error_of("not_a_number.spice");
  EXPECT_NE(error_of("not_a_number.spice").find("'abc' is no number"), std::string::npos);
  EXPECT_NE(error_of("no_such_file.spice").find("cannot read"), std::string::npos);
}
