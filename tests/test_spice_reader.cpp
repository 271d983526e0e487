// ============================================================
// test_spice_reader.cpp  Words of a SPICE card
// ============================================================
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "netlist/SpiceReader.h"

using namespace cupring;

using Words = std::vector<std::string>;

TEST(CardWords, BracesQuotesAndSpacedAssignmentsStayWhole) {
  EXPECT_EQ(card_words("X1 a b sub l = '1 + 2' w={3 * k} m =2"),
            (Words{"X1", "a", "b", "sub", "l='1 + 2'", "w={3 * k}", "m=2"}));
}

// A closing brace with none open is a word of its own and opens nothing, so
// the braces after it still hold their spaces.
TEST(CardWords, StrayClosingBraceLeavesLaterBracesWhole) {
  EXPECT_EQ(card_words("R1 a b } 1k w={2 * x}"), (Words{"R1", "a", "b", "}", "1k", "w={2 * x}"}));
  EXPECT_EQ(card_words("R1 a b }} w={2 * x} l=1"), (Words{"R1", "a", "b", "}}", "w={2 * x}", "l=1"}));
}

TEST(CardWords, InstanceTargetIsTheLastPlainWord) {
  EXPECT_EQ(instance_target(card_words("X1 a b sub w={1 2} m=2")), "sub");
  EXPECT_EQ(instance_target(card_words("X1 w=1")), "");
}
