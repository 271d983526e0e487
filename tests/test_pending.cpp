// ============================================================
// test_pending.cpp  Pending rows of missed and met parts
// ============================================================
#include <gtest/gtest.h>

#include <functional>

#include "config/Model.h"
#include "report/Pending.h"

using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/pending/";

int error_line(const std::function<void()>& action) {
  try {
    action();
  } catch (const InputError& error) {
    return error.where().line;
  }
  return -1;
}

}  // namespace

TEST(Pending, ReadsRows) {
  auto rows = read_pending(kCases + "rows.txt");
  ASSERT_EQ(rows.size(), 3u);
  EXPECT_EQ(rows[1].key, "plan:arc:pad/OUT-PAD/tt");
  EXPECT_EQ(rows[2].line, 4);
  EXPECT_EQ(rows[0].reason, "the solver is not built");
}

TEST(Pending, GarbledListsFail) {
  EXPECT_EQ(error_line([] { read_pending(kCases + "no_reason.txt"); }), 2);
  EXPECT_EQ(error_line([] { read_pending(kCases + "twice.txt"); }), 4);
  EXPECT_EQ(error_line([] { read_pending(kCases + "missing.txt"); }), 0);
}

TEST(Pending, MissedPartStandsWithItsFigures) {
  auto rows = read_pending(kCases + "rows.txt");
  std::string path = kCases + "rows.txt";
  PartVerdict missed{"plan:arc:pad/OUT-PAD/tt", false, {"index median 27.3 %", "physical median 31.0 %"}};
  EXPECT_NO_THROW(check_pending(rows, path, {missed}));

  PartVerdict stale = missed;
  stale.figures[1] = "physical median 31.1 %";
  EXPECT_EQ(error_line([&] { check_pending(rows, path, {stale}); }), 3);

  PartVerdict unlisted{"plan:arc:pad/OE_N-PAD/tt", false, {}};
  EXPECT_EQ(error_line([&] { check_pending(rows, path, {unlisted}); }), 0);
}

TEST(Pending, MetPartMustLeaveTheList) {
  auto rows = read_pending(kCases + "rows.txt");
  std::string path = kCases + "rows.txt";
  EXPECT_EQ(error_line([&] { check_pending(rows, path, {{"plan:arc:pad/PAD-IN/tt", true, {}}}); }), 4);
  EXPECT_NO_THROW(check_pending(rows, path, {{"plan:arc:pad/IN-X/tt", true, {}}}));
}
