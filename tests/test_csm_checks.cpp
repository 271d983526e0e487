// ============================================================
// test_csm_checks.cpp  Fit checks of a CSM
// ============================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <string>
#include <vector>

#include "csm/Checks.h"

using namespace cupring;

namespace {

const double kNaN = std::numeric_limits<double>::quiet_NaN();

// ============================================================
// Tables and models
// ============================================================

CsmTable line_table(const std::vector<double>& grid, const std::vector<double>& values, const std::string& unit = "A") {
  CsmTable table;
  table.axes = {"out"};
  table.grids = {grid};
  table.values = values;
  table.unit = unit;
  return table;
}

// Table over (first, second) from f(v0, v1)
CsmTable plane_table(const std::vector<std::string>& axes, const std::vector<double>& first,
                     const std::vector<double>& second, const std::function<double(double, double)>& f,
                     const std::string& unit = "A") {
  CsmTable table;
  table.axes = axes;
  table.grids = {first, second};
  table.unit = unit;
  for (double a : first)
    for (double b : second) table.values.push_back(f(a, b));
  return table;
}

CsmStage stage(const std::string& node, const std::vector<std::string>& fan_in, const CsmTable& current) {
  CsmStage result;
  result.node = node;
  result.fan_in = fan_in;
  result.current = current;
  return result;
}

// One stage on out with fan-in in, current I(Vout, Vin)
CsmModel one_stage(const std::vector<double>& out_grid, const std::vector<double>& in_grid,
                   const std::function<double(double, double)>& current) {
  CsmModel model;
  model.cell = "nokit_inv";
  model.arc = "A-Y";
  model.stages.push_back(stage("out", {"in"}, plane_table({"out", "in"}, out_grid, in_grid, current)));
  return model;
}

const std::vector<double> kRailGrid{-0.18, 0.0, 0.45, 0.9, 1.35, 1.8, 1.98};

// Message of the CsmCheckError that `body` throws
std::string failure(const std::function<void()>& body) {
  try {
    body();
  } catch (const CsmCheckError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no CsmCheckError";
  return "";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// ============================================================
// Sweep direction
// ============================================================

TEST(SweepDirection, ShareOfLargerMagnitude) {
  std::vector<double> grid{0.0, 0.9, 1.8};
  auto sweep = [&](double up, double down) {
    check_sweep_direction(line_table(grid, {0.0, up, 0.0}), line_table(grid, {0.0, down, 0.0}), "I_o,0");
  };

  // 1 % of 1.0099 mA holds 0.99 uA
  EXPECT_NO_THROW(sweep(1e-3, 1.0099e-3));
  EXPECT_NO_THROW(sweep(1.0099e-3, 1e-3));
  EXPECT_NO_THROW(sweep(-1e-3, -1.0099e-3));
  EXPECT_THROW(sweep(1e-3, 1.0102e-3), CsmCheckError);
  EXPECT_THROW(sweep(1.0102e-3, 1e-3), CsmCheckError);
  EXPECT_THROW(sweep(-1.0102e-3, -1e-3), CsmCheckError);
}

TEST(SweepDirection, MicroampFloor) {
  std::vector<double> grid{0.0, 1.8};
  auto sweep = [&](double up, double down) {
    check_sweep_direction(line_table(grid, {up, 0.0}), line_table(grid, {down, 0.0}), "I_o,0");
  };
  EXPECT_NO_THROW(sweep(10e-6, 10.99e-6));
  EXPECT_NO_THROW(sweep(10.99e-6, 10e-6));
  EXPECT_NO_THROW(sweep(0.0, -0.99e-6));
  EXPECT_THROW(sweep(10e-6, 11.01e-6), CsmCheckError);
  EXPECT_THROW(sweep(11.01e-6, 10e-6), CsmCheckError);
  EXPECT_THROW(sweep(0.0, -1.01e-6), CsmCheckError);
}

TEST(SweepDirection, NamesWorstPoint) {
  std::vector<double> in{0.0, 1.8}, out{0.0, 0.9, 1.8};
  auto flat = [](double, double) { return 2e-3; };
  CsmTable up = plane_table({"in", "out"}, in, out, flat);

  // 5 % apart at (0, 0) and 3 % at (1.8, 1.8), then the other way round
  CsmTable down = up;
  down.values.front() = 2.1e-3;
  down.values.back() = 2.06e-3;
  std::string message = failure([&] { check_sweep_direction(up, down, "I_x"); });
  EXPECT_TRUE(has(message, "sweep direction")) << message;
  EXPECT_TRUE(has(message, "I_x")) << message;
  EXPECT_TRUE(has(message, "in = 0 V, out = 0 V")) << message;
  EXPECT_TRUE(has(message, "up 0.002 A, down 0.0021 A")) << message;

  down.values.front() = 2.06e-3;
  down.values.back() = 2.1e-3;
  message = failure([&] { check_sweep_direction(up, down, "I_x"); });
  EXPECT_TRUE(has(message, "in = 1.8 V, out = 1.8 V")) << message;
  EXPECT_TRUE(has(message, "up 0.002 A, down 0.0021 A")) << message;
}

TEST(SweepDirection, GarbledInputThrows) {
  std::vector<double> grid{0.0, 1.8};
  CsmTable good = line_table(grid, {1e-3, 2e-3});

  CsmTable not_finite = good;
  not_finite.values[1] = kNaN;
  EXPECT_THROW(check_sweep_direction(good, not_finite, "I_o,0"), std::invalid_argument);
  not_finite.values[1] = INFINITY;
  EXPECT_THROW(check_sweep_direction(not_finite, good, "I_o,0"), std::invalid_argument);

  CsmTable empty = good;
  empty.grids[0].clear();
  empty.values.clear();
  EXPECT_THROW(check_sweep_direction(empty, empty, "I_o,0"), std::invalid_argument);

  CsmTable other_grid = good;
  other_grid.grids[0] = {0.0, 1.62};
  EXPECT_THROW(check_sweep_direction(good, other_grid, "I_o,0"), std::invalid_argument);

  CsmTable short_values = good;
  short_values.values.pop_back();
  EXPECT_THROW(check_sweep_direction(short_values, short_values, "I_o,0"), std::invalid_argument);
}

// ============================================================
// Monotonicity
// ============================================================

TEST(Monotone, ShareOfSpan) {
  std::vector<double> grid{0.0, 0.6, 1.2, 1.8};

  // Span 10 mA, so 100 uA against the row is the limit
  EXPECT_NO_THROW(check_monotone(line_table(grid, {0.0, 5e-3, 5e-3 - 99e-6, 10e-3}), 0, "I_o,1"));
  EXPECT_THROW(check_monotone(line_table(grid, {0.0, 5e-3, 5e-3 - 101e-6, 10e-3}), 0, "I_o,1"), CsmCheckError);
  EXPECT_NO_THROW(check_monotone(line_table(grid, {10e-3, 5e-3, 5e-3 + 99e-6, 0.0}), 0, "I_o,1"));
  EXPECT_THROW(check_monotone(line_table(grid, {10e-3, 5e-3, 5e-3 + 101e-6, 0.0}), 0, "I_o,1"), CsmCheckError);
}

TEST(Monotone, MicroampFloor) {
  std::vector<double> grid{0.0, 0.6, 1.2, 1.8};

  // Span 50 uA, so the 1 uA floor is the limit
  EXPECT_NO_THROW(check_monotone(line_table(grid, {0.0, 20e-6, 19.01e-6, 50e-6}), 0, "I_o,1"));
  EXPECT_THROW(check_monotone(line_table(grid, {0.0, 20e-6, 18.99e-6, 50e-6}), 0, "I_o,1"), CsmCheckError);
  EXPECT_NO_THROW(check_monotone(line_table(grid, {0.0, -20e-6, -19.01e-6, -50e-6}), 0, "I_o,1"));
  EXPECT_THROW(check_monotone(line_table(grid, {0.0, -20e-6, -18.99e-6, -50e-6}), 0, "I_o,1"), CsmCheckError);
}

TEST(Monotone, RowsWithEqualEnds) {
  std::vector<double> grid{0.0, 0.9, 1.8};
  EXPECT_NO_THROW(check_monotone(line_table(grid, {3e-3, 3e-3, 3e-3}), 0, "I_o,1"));
  EXPECT_NO_THROW(check_monotone(line_table(grid, {3e-3, 3e-3 + 0.99e-6, 3e-3}), 0, "I_o,1"));
  EXPECT_THROW(check_monotone(line_table(grid, {3e-3, 3e-3 - 1.01e-6, 3e-3}), 0, "I_o,1"), CsmCheckError);
}

TEST(Monotone, EveryRowOfEitherAxis) {
  std::vector<double> x{0.0, 0.9, 1.8}, out{0.0, 0.6, 1.2, 1.8};
  CsmTable table = plane_table({"x", "out"}, x, out, [](double vx, double vout) { return 1e-3 * vx * (2.0 - vout); });
  EXPECT_NO_THROW(check_monotone(table, 0, "I_o,1"));
  EXPECT_NO_THROW(check_monotone(table, 1, "I_o,1"));

  // A dip along x at out = 1.2 V only
  table.values[1 * 4 + 2] = -0.5e-3;
  std::string message = failure([&] { check_monotone(table, 0, "I_o,1"); });
  EXPECT_TRUE(has(message, "monotonicity")) << message;
  EXPECT_TRUE(has(message, "I_o,1 along x at out = 1.2 V")) << message;
  EXPECT_TRUE(has(message, "x = 0 V to 0.9 V goes from 0 A to -0.0005 A against a rising row")) << message;
}

TEST(Monotone, NamesWorstStep) {
  std::vector<double> x{0.0, 0.9, 1.8}, out{0.0, 1.8};
  auto build = [&](double bump_low, double bump_high) {
    CsmTable table = plane_table({"x", "out"}, x, out, [](double vx, double) { return 1e-3 * vx; });
    table.values[1 * 2 + 0] = 1.8e-3 + bump_low;   // x = 0.9 V at out = 0 V
    table.values[1 * 2 + 1] = 1.8e-3 + bump_high;  // x = 0.9 V at out = 1.8 V
    return table;
  };

  std::string message = failure([&] { check_monotone(build(0.5e-3, 0.3e-3), 0, "I_o,2"); });
  EXPECT_TRUE(has(message, "at out = 0 V: x = 0.9 V to 1.8 V goes from 0.0023 A to 0.0018 A")) << message;

  message = failure([&] { check_monotone(build(0.3e-3, 0.5e-3), 0, "I_o,2"); });
  EXPECT_TRUE(has(message, "at out = 1.8 V: x = 0.9 V to 1.8 V goes from 0.0023 A to 0.0018 A")) << message;
}

TEST(Monotone, GarbledInputThrows) {
  std::vector<double> grid{0.0, 0.9, 1.8};
  CsmTable good = line_table(grid, {0.0, 1e-3, 2e-3});
  EXPECT_THROW(check_monotone(good, 1, "I_o,1"), std::invalid_argument);

  CsmTable not_finite = good;
  not_finite.values[1] = kNaN;
  EXPECT_THROW(check_monotone(not_finite, 0, "I_o,1"), std::invalid_argument);

  CsmTable empty = good;
  empty.grids[0].clear();
  empty.values.clear();
  EXPECT_THROW(check_monotone(empty, 0, "I_o,1"), std::invalid_argument);

  CsmTable one_point = line_table({0.9}, {1e-3});
  EXPECT_THROW(check_monotone(one_point, 0, "I_o,1"), std::invalid_argument);

  CsmTable falling_grid = line_table({0.0, 1.8, 0.9}, {0.0, 1e-3, 2e-3});
  EXPECT_THROW(check_monotone(falling_grid, 0, "I_o,1"), std::invalid_argument);
}

// ============================================================
// DC output current
// ============================================================

namespace {

// Internal node x with I_x(V_x, V_in) = ((1.8 - V_in) - V_x) / 10 kohm, so x
// settles at the inverted input, and an output stage
// I_o(Vout, V_x) = (V_x - Vout) / 1 kohm. Both are linear, so the bilinear
// lookup holds them exactly between grid points.
//
// Vin = 0.45 V: I_x = (1.35 - V_x) / 10k is zero at V_x = 1.35 V, so
//   I_o(0.9 V) = (1.35 - 0.9) / 1k = 0.45 mA and I_o(1.8 V) = -0.45 mA.
// Vin = -0.5 V: the target 2.3 V lies above the top of the x grid (1.8 V),
//   I_x > 0 over the whole range, so x sits at 1.8 V and I_o(0.9 V) = 0.9 mA.
CsmModel two_stage() {
  std::vector<double> x{0.0, 0.45, 0.9, 1.35, 1.8};
  std::vector<double> in{-0.5, 0.0, 0.9, 1.8, 2.3};
  std::vector<double> out{0.0, 0.9, 1.8};
  CsmModel model;
  model.cell = "nokit_buf";
  model.arc = "A-X";
  model.internal_nodes = {"x"};
  model.stages.push_back(stage("x", {"in"}, plane_table({"x", "in"}, x, in, [](double vx, double vin) {
    return ((1.8 - vin) - vx) / 10e3;
  })));
  model.stages.push_back(stage("out", {"x"}, plane_table({"out", "x"}, out, x, [](double vout, double vx) {
    return (vx - vout) / 1e3;
  })));
  return model;
}

}  // namespace

TEST(DcOutput, TwoStageEquilibrium) {
  CsmModel model = two_stage();
  std::vector<double> currents = dc_output_currents(model, 0.45, {0.9, 1.8});
  ASSERT_EQ(currents.size(), 2u);
  EXPECT_NEAR(currents[0], 0.45e-3, 1e-12);
  EXPECT_NEAR(currents[1], -0.45e-3, 1e-12);

  currents = dc_output_currents(model, -0.5, {0.9});
  ASSERT_EQ(currents.size(), 1u);
  EXPECT_NEAR(currents[0], 0.9e-3, 1e-15);
}

TEST(DcOutput, NodeOrderMustFollowFanIn) {
  // y takes x as fan-in, so x must come first
  CsmModel model = two_stage();
  std::vector<double> grid{0.0, 1.8};
  model.internal_nodes = {"y", "x"};
  model.stages.push_back(stage("y", {"x"}, plane_table({"y", "x"}, grid, grid, [](double vy, double vx) {
    return (vx - vy) / 1e3;
  })));
  try {
    dc_output_currents(model, 0.45, {0.9});
    ADD_FAILURE() << "no invalid_argument";
  } catch (const std::invalid_argument& error) {
    EXPECT_TRUE(has(error.what(), "fan-in x")) << error.what();
  }

  model.internal_nodes = {"x", "y"};
  EXPECT_NO_THROW(dc_output_currents(model, 0.45, {0.9}));
}

TEST(DcOutput, TwoStableLevelsFail) {
  // Current -(V_x - 0.3)(V_x - 0.9)(V_x - 1.5) / 10k: positive at 0 V and
  // negative at 1.8 V, falling through zero at 0.3 V and 1.5 V and rising at
  // 0.9 V, which a bisection of the whole range would return.
  CsmModel model = two_stage();
  std::vector<double> x;
  for (int k = 0; k <= 12; ++k) x.push_back(0.15 * k);
  model.stages[0].current = plane_table({"x", "in"}, x, {0.0, 1.8}, [](double vx, double) {
    return -(vx - 0.3) * (vx - 0.9) * (vx - 1.5) / 10e3;
  });
  std::string message = failure([&] { dc_output_currents(model, 0.9, {0.9}); });
  EXPECT_TRUE(has(message, "falls through zero 2 times")) << message;
}

TEST(DcOutput, RisingNodeCurrentFails) {
  // Current that grows with V_x: low, middle and high are all equilibria
  CsmModel model = two_stage();
  model.stages[0].current = plane_table({"x", "in"}, {0.0, 1.8}, {0.0, 1.8}, [](double vx, double vin) {
    return (vx - (1.8 - vin)) / 10e3;
  });
  std::string message = failure([&] { dc_output_currents(model, 0.9, {0.9}); });
  EXPECT_TRUE(has(message, "dc equilibrium: node x")) << message;
  message = failure([&] { check_output_monotone(model, {0.0, 0.9, 1.8}, {0.9}, "nokit_buf A-X"); });
  EXPECT_TRUE(has(message, "output monotonicity: nokit_buf A-X")) << message;
}

TEST(DcOutput, GarbledInputThrows) {
  CsmModel model = two_stage();
  EXPECT_THROW(dc_output_currents(model, kNaN, {0.9}), std::invalid_argument);
  EXPECT_THROW(dc_output_currents(model, 0.45, {}), std::invalid_argument);
  EXPECT_THROW(dc_output_currents(model, 0.45, {0.9, INFINITY}), std::invalid_argument);

  CsmModel unknown = model;
  unknown.stages[1].fan_in = {"z"};
  unknown.stages[1].current.axes = {"out", "z"};
  EXPECT_THROW(dc_output_currents(unknown, 0.45, {0.9}), std::invalid_argument);

  CsmModel no_output = model;
  no_output.stages.pop_back();
  EXPECT_THROW(dc_output_currents(no_output, 0.45, {0.9}), std::invalid_argument);

  CsmModel wrong_axes = model;
  wrong_axes.stages[0].current.axes = {"in", "x"};
  EXPECT_THROW(dc_output_currents(wrong_axes, 0.45, {0.9}), std::invalid_argument);

  CsmModel not_finite = model;
  not_finite.stages[1].current.values[3] = kNaN;
  EXPECT_THROW(dc_output_currents(not_finite, 0.45, {0.9}), std::invalid_argument);
}

TEST(OutputMonotone, TwoStagePasses) {
  EXPECT_NO_THROW(check_output_monotone(two_stage(), {0.0, 0.45, 0.9, 1.35, 1.8}, {0.0, 0.9, 1.8}, "nokit_buf A-X"));
}

TEST(OutputMonotone, ShareOfSpanInVin) {
  // I(Vout, Vin) falls by 1.8 mA over Vin at every Vout, so 18 uA against it
  // is the limit. At Vout = 0.9 V the middle point drops below the last.
  std::vector<double> out{0.0, 0.9, 1.8}, in{0.0, 0.9, 1.8};
  auto with_bump = [&](double bump) {
    return one_stage(out, in, [bump](double vout, double vin) {
      return -1e-3 * vin - (vin == 0.9 && vout == 0.9 ? 0.9e-3 + bump : 0.0);
    });
  };
  EXPECT_NO_THROW(check_output_monotone(with_bump(17e-6), in, out, "nokit_inv A-Y"));
  std::string message = failure([&] { check_output_monotone(with_bump(19e-6), in, out, "nokit_inv A-Y"); });
  EXPECT_TRUE(has(message, "output monotonicity: nokit_inv A-Y along in at out = 0.9 V")) << message;
  EXPECT_TRUE(has(message, "in = 0.9 V to 1.8 V")) << message;
}

TEST(OutputMonotone, GarbledInputThrows) {
  CsmModel model = two_stage();
  EXPECT_THROW(check_output_monotone(model, {}, {0.9}, "nokit_buf A-X"), std::invalid_argument);
  EXPECT_THROW(check_output_monotone(model, {0.0, 1.8}, {}, "nokit_buf A-X"), std::invalid_argument);
  EXPECT_THROW(check_output_monotone(model, {0.0, kNaN}, {0.9}, "nokit_buf A-X"), std::invalid_argument);
  EXPECT_THROW(check_output_monotone(model, {1.8, 0.0}, {0.9}, "nokit_buf A-X"), std::invalid_argument);
}

// ============================================================
// Output sign
// ============================================================

TEST(OutputSign, FollowsTheArc) {
  CsmModel buffer = one_stage(kRailGrid, {0.0, 1.8}, [](double vout, double vin) { return (vin - vout) / 1e3; });
  EXPECT_NO_THROW(check_output_sign(buffer, 0.0, 1.8, false, kRailGrid, 0.0, 1.8, "nokit_buf A-X"));
  EXPECT_THROW(check_output_sign(buffer, 0.0, 1.8, true, kRailGrid, 0.0, 1.8, "nokit_buf A-X"), CsmCheckError);

  CsmModel inverter = one_stage(kRailGrid, {0.0, 1.8}, [](double vout, double vin) { return (1.8 - vin - vout) / 1e3; });
  EXPECT_NO_THROW(check_output_sign(inverter, 0.0, 1.8, true, kRailGrid, 0.0, 1.8, "nokit_inv A-Y"));
  EXPECT_THROW(check_output_sign(inverter, 0.0, 1.8, false, kRailGrid, 0.0, 1.8, "nokit_inv A-Y"), CsmCheckError);
}

TEST(OutputSign, MicroampFloor) {
  std::vector<double> out{0.0, 0.9, 1.8};
  auto buffer = [&](double magnitude) {
    return one_stage(out, {0.0, 1.8}, [magnitude](double vout, double vin) {
      return vin > vout ? magnitude : vin < vout ? -magnitude : 0.0;
    });
  };
  EXPECT_NO_THROW(check_output_sign(buffer(1.01e-6), 0.0, 1.8, false, out, 0.0, 1.8, "nokit_buf A-X"));
  EXPECT_THROW(check_output_sign(buffer(0.99e-6), 0.0, 1.8, false, out, 0.0, 1.8, "nokit_buf A-X"), CsmCheckError);
}

TEST(OutputSign, TenthOfSwingFromTarget) {
  // Wrong-way current 0.16 V (8.9 %) or 0.2 V (11.1 %) from each target
  auto check = [](double gap) {
    std::vector<double> out{0.0, gap, 0.9, 1.8 - gap, 1.8};
    CsmModel model = one_stage(out, {0.0, 1.8}, [gap](double vout, double vin) {
      if (vin == 1.8 && vout == 1.8 - gap) return -1e-3;
      if (vin == 0.0 && vout == gap) return 1e-3;
      return (vin - vout) / 1e3;
    });
    check_output_sign(model, 0.0, 1.8, false, out, 0.0, 1.8, "nokit_buf A-X");
  };
  EXPECT_NO_THROW(check(0.16));
  std::string message = failure([&] { check(0.2); });
  EXPECT_TRUE(has(message, "output sign: nokit_buf A-X at in = 0 V, out = 0.2 V")) << message;
  EXPECT_TRUE(has(message, "current 0.001 A, needs below -1e-06 A toward out = 0 V")) << message;
}

TEST(OutputSign, NamesWorstPoint) {
  std::vector<double> out{0.0, 0.9, 1.8};
  auto model = [&](double at_zero, double at_middle) {
    return one_stage(out, {0.0, 1.8}, [=](double vout, double vin) {
      if (vin == 1.8 && vout == 0.0) return at_zero;
      if (vin == 1.8 && vout == 0.9) return at_middle;
      return (vin - vout) / 1e3;
    });
  };

  // Larger wrong-way current first at Vout = 0, then at Vout = 0.9
  std::string message = failure([&] { check_output_sign(model(-2e-3, -1e-3), 0.0, 1.8, false, out, 0.0, 1.8, "nokit_buf A-X"); });
  EXPECT_TRUE(has(message, "at in = 1.8 V, out = 0 V: current -0.002 A")) << message;
  message = failure([&] { check_output_sign(model(-1e-3, -2e-3), 0.0, 1.8, false, out, 0.0, 1.8, "nokit_buf A-X"); });
  EXPECT_TRUE(has(message, "at in = 1.8 V, out = 0.9 V: current -0.002 A")) << message;

  // Equal currents, Vout list in both orders
  message = failure([&] { check_output_sign(model(-1e-3, -1e-3), 0.0, 1.8, false, {0.0, 0.9}, 0.0, 1.8, "nokit_buf A-X"); });
  EXPECT_TRUE(has(message, "out = 0 V: current -0.001 A")) << message;
  message = failure([&] { check_output_sign(model(-1e-3, -1e-3), 0.0, 1.8, false, {0.9, 0.0}, 0.0, 1.8, "nokit_buf A-X"); });
  EXPECT_TRUE(has(message, "out = 0 V: current -0.001 A")) << message;
}

TEST(OutputSign, GarbledInputThrows) {
  CsmModel buffer = one_stage(kRailGrid, {0.0, 1.8}, [](double vout, double vin) { return (vin - vout) / 1e3; });
  EXPECT_THROW(check_output_sign(buffer, kNaN, 1.8, false, kRailGrid, 0.0, 1.8, "b"), std::invalid_argument);
  EXPECT_THROW(check_output_sign(buffer, 0.0, 1.8, false, kRailGrid, 0.0, INFINITY, "b"), std::invalid_argument);
  EXPECT_THROW(check_output_sign(buffer, 1.8, 0.0, false, kRailGrid, 0.0, 1.8, "b"), std::invalid_argument);
  EXPECT_THROW(check_output_sign(buffer, 0.0, 1.8, false, {}, 0.0, 1.8, "b"), std::invalid_argument);
  EXPECT_THROW(check_output_sign(buffer, 0.0, 1.8, false, {0.9, kNaN}, 0.0, 1.8, "b"), std::invalid_argument);

  // Every point too close to the low target: nothing to check at the low rail
  EXPECT_THROW(check_output_sign(buffer, 0.0, 1.8, false, {0.0, 0.1}, 0.0, 1.8, "b"), std::invalid_argument);
}

// ============================================================
// Charge paths
// ============================================================

namespace {

// Dyadic grids and capacitances, so the trapezoidal sums are exact
const std::vector<double> kNodeGrid{-0.25, 0.0, 0.5, 1.0, 1.75};
const std::vector<double> kOutGrid{-0.5, 0.0, 0.75, 1.5, 2.0};
const double kUnitCap = std::ldexp(1.0, -50);  // about 0.89 fF

CsmTable capacitance(const std::function<double(double, double)>& c) {
  return plane_table({"x", "out"}, kNodeGrid, kOutGrid, c, "F");
}

CsmTable constant(double c) {
  return capacitance([c](double, double) { return c; });
}

}  // namespace

TEST(ChargePaths, SymmetricLinearIsExact) {
  double c_nn = 3 * kUnitCap, c_oo = 5 * kUnitCap, c_x = kUnitCap;
  ChargePaths paths = integrate_charges(constant(c_nn), constant(c_x), constant(c_x), constant(c_oo));
  EXPECT_EQ(paths.node_a.unit, "C");
  ASSERT_EQ(paths.node_a.values.size(), kNodeGrid.size() * kOutGrid.size());
  for (size_t i = 0; i < kNodeGrid.size(); ++i) {
    for (size_t j = 0; j < kOutGrid.size(); ++j) {
      double dn = kNodeGrid[i] - kNodeGrid[0], dout = kOutGrid[j] - kOutGrid[0];
      size_t k = i * kOutGrid.size() + j;
      EXPECT_EQ(paths.node_a.values[k], c_nn * dn + c_x * dout);
      EXPECT_EQ(paths.node_b.values[k], c_nn * dn + c_x * dout);
      EXPECT_EQ(paths.out_a.values[k], c_x * dn + c_oo * dout);
      EXPECT_EQ(paths.out_b.values[k], c_x * dn + c_oo * dout);
    }
  }
  EXPECT_NO_THROW(check_charge_paths(paths.node_a, paths.node_b, "Q_x"));
  EXPECT_NO_THROW(check_charge_paths(paths.out_a, paths.out_b, "Q_out,x"));
}

TEST(ChargePaths, NonConservativeCouplingFails) {
  // C_no grows with V_x while C_nn is flat in Vout and C_on is zero, so
  // Q_x picks up c dV_x dVout on path B only.
  double c_nn = 1e-15, c_oo = 2e-15;
  CsmTable c_no = capacitance([](double vx, double) { return 1e-15 * (vx + 0.25); });
  ChargePaths paths = integrate_charges(constant(c_nn), c_no, constant(0.0), constant(c_oo));
  std::string message = failure([&] { check_charge_paths(paths.node_a, paths.node_b, "Q_x"); });
  EXPECT_TRUE(has(message, "charge paths: Q_x at x = 1.75 V, out = 2 V")) << message;
  EXPECT_NO_THROW(check_charge_paths(paths.out_a, paths.out_b, "Q_out,x"));
}

TEST(ChargePaths, UnequalConstantCrossTermsAgree) {
  // Constant C_no != C_on still gives each charge one value per point; only
  // cross terms that vary against the diagonal split the paths.
  ChargePaths paths = integrate_charges(constant(1e-15), constant(0.2e-15), constant(0.7e-15), constant(2e-15));
  EXPECT_NO_THROW(check_charge_paths(paths.node_a, paths.node_b, "Q_x"));
  EXPECT_NO_THROW(check_charge_paths(paths.out_a, paths.out_b, "Q_out,x"));
}

TEST(ChargePaths, ShareAndFloor) {
  std::vector<double> grid{0.0, 1.8};
  auto paths = [&](double a, double b) {
    check_charge_paths(line_table(grid, {0.0, a}, "C"), line_table(grid, {0.0, b}, "C"), "Q_x");
  };

  // 2 % of the larger magnitude
  EXPECT_NO_THROW(paths(100e-15, 101.99e-15));
  EXPECT_NO_THROW(paths(-101.99e-15, -100e-15));
  EXPECT_THROW(paths(100e-15, 102.05e-15), CsmCheckError);
  EXPECT_THROW(paths(102.05e-15, 100e-15), CsmCheckError);

  // 0.1 fC floor
  EXPECT_NO_THROW(paths(1e-15, 1.099e-15));
  EXPECT_NO_THROW(paths(1.099e-15, 1e-15));
  EXPECT_THROW(paths(1e-15, 1.101e-15), CsmCheckError);
  EXPECT_THROW(paths(1.101e-15, 1e-15), CsmCheckError);
}

TEST(ChargePaths, NamesWorstPoint) {
  std::vector<double> grid{0.0, 0.9, 1.8};
  CsmTable a = line_table(grid, {50e-15, 50e-15, 50e-15}, "C");

  std::string message = failure([&] { check_charge_paths(a, line_table(grid, {55e-15, 50e-15, 53e-15}, "C"), "Q_x"); });
  EXPECT_TRUE(has(message, "out = 0 V: path A 5e-14 C, path B 5.5e-14 C")) << message;
  message = failure([&] { check_charge_paths(a, line_table(grid, {53e-15, 50e-15, 55e-15}, "C"), "Q_x"); });
  EXPECT_TRUE(has(message, "out = 1.8 V: path A 5e-14 C, path B 5.5e-14 C")) << message;
}

// ============================================================
// Charge sum
// ============================================================

// Three terminals on two points: the first point sums to zero, the second
// to `left` over terminals of 100, -60 and -40 + left fC
void sum_of(double left, bool reversed = false) {
  std::vector<double> grid{0.0, 1.8};
  std::vector<CsmTable> terminals = {line_table(grid, {0.0, 100e-15}, "C"), line_table(grid, {0.0, -60e-15}, "C"),
                                     line_table(grid, {0.0, -40e-15 + left}, "C")};
  if (reversed) std::reverse(terminals.begin(), terminals.end());
  check_charge_sum(terminals, "Q of nokit_inv");
}

TEST(ChargeSum, ShareOfTheLargestAndFloor) {
  // 2 % of the largest terminal, 100 fC, in either order of the terminals
  for (bool reversed : {false, true}) {
    EXPECT_NO_THROW(sum_of(1.99e-15, reversed));
    EXPECT_NO_THROW(sum_of(-1.99e-15, reversed));
    EXPECT_THROW(sum_of(2.01e-15, reversed), CsmCheckError);
    EXPECT_THROW(sum_of(-2.01e-15, reversed), CsmCheckError);
  }
  std::string message = failure([] { sum_of(3e-15); });
  EXPECT_TRUE(has(message, "charge sum: Q of nokit_inv at out = 1.8 V: the terminals' charges sum to 3e-15 C, limit 2e-15 C"))
      << message;

  // 0.1 fC floor where every charge is small
  std::vector<double> grid{0.0, 1.8};
  auto small = [&](double left) {
    check_charge_sum({line_table(grid, {0.0, 1e-15}, "C"), line_table(grid, {0.0, -1e-15 + left}, "C")}, "Q");
  };
  EXPECT_NO_THROW(small(0.099e-15));
  EXPECT_THROW(small(0.101e-15), CsmCheckError);
}

TEST(ChargeSum, NamesWorstPoint) {
  std::vector<double> grid{0.0, 0.9, 1.8};
  CsmTable a = line_table(grid, {50e-15, 50e-15, 50e-15}, "C");
  std::string message = failure(
      [&] { check_charge_sum({a, line_table(grid, {-45e-15, -50e-15, -47e-15}, "C")}, "Q"); });
  EXPECT_TRUE(has(message, "out = 0 V: the terminals' charges sum to 5e-15 C")) << message;
  message = failure([&] { check_charge_sum({a, line_table(grid, {-47e-15, -50e-15, -45e-15}, "C")}, "Q"); });
  EXPECT_TRUE(has(message, "out = 1.8 V: the terminals' charges sum to 5e-15 C")) << message;
}

TEST(ChargeSum, GarbledInputThrows) {
  std::vector<double> grid{0.0, 1.8};
  CsmTable a = line_table(grid, {0.0, 1e-15}, "C");
  EXPECT_THROW(check_charge_sum({a}, "Q"), std::invalid_argument);
  EXPECT_THROW(check_charge_sum({a, line_table({0.0, 2.5}, {0.0, -1e-15}, "C")}, "Q"), std::invalid_argument);
  EXPECT_THROW(check_charge_sum({a, line_table(grid, {0.0, kNaN}, "C")}, "Q"), std::invalid_argument);
}

TEST(ChargePaths, GarbledInputThrows) {
  CsmTable c = constant(1e-15);
  CsmTable shifted = c;
  shifted.grids[1].back() = 2.5;
  EXPECT_THROW(integrate_charges(c, shifted, c, c), std::invalid_argument);
  EXPECT_THROW(check_charge_paths(c, shifted, "Q_x"), std::invalid_argument);

  CsmTable not_finite = c;
  not_finite.values[7] = kNaN;
  EXPECT_THROW(integrate_charges(c, c, c, not_finite), std::invalid_argument);
  EXPECT_THROW(check_charge_paths(not_finite, c, "Q_x"), std::invalid_argument);

  CsmTable line = line_table({0.0, 1.8}, {1e-15, 1e-15}, "F");
  EXPECT_THROW(integrate_charges(line, line, line, line), std::invalid_argument);

  CsmTable empty = c;
  empty.grids[0].clear();
  empty.values.clear();
  EXPECT_THROW(integrate_charges(empty, empty, empty, empty), std::invalid_argument);
}

// ============================================================
// Additivity
// ============================================================

namespace {

// Off level 2 mA with segments of 5 mA and 0.5 mA on
const double kOff = 2e-3, kLarge = 5e-3, kSmall = 0.5e-3, kWhole = 7.5e-3;

}  // namespace

TEST(Additivity, TwoSegmentsInEitherOrder) {
  EXPECT_NO_THROW(check_additivity({{"PU_H_N[1:2]", kWhole, {kOff, kLarge, kSmall}}}, 1e-6, "I_o"));
  EXPECT_NO_THROW(check_additivity({{"PU_H_N[1:2]", kWhole, {kOff, kSmall, kLarge}}}, 1e-6, "I_o"));
  EXPECT_NO_THROW(check_additivity({{"PU_H_N[1:2]", kWhole, {kSmall, kLarge, kOff}}}, 1e-6, "I_o"));
}

TEST(Additivity, IncrementCountedTwiceFails) {
  std::string message =
      failure([&] { check_additivity({{"PU_H_N[1:2]", kWhole, {kOff, kLarge, kSmall, kSmall}}}, 1e-6, "I_o"); });
  EXPECT_TRUE(has(message, "additivity: I_o at PU_H_N[1:2]: whole 0.0075, sum of 4 parts 0.008")) << message;
  EXPECT_THROW(check_additivity({{"PU_H_N[1:2]", kWhole, {kOff, kLarge, kLarge, kSmall}}}, 1e-6, "I_o"), CsmCheckError);
}

TEST(Additivity, ShareOfWholeAndFloor) {
  auto add = [](double whole, double sum, double floor) { check_additivity({{"p", whole, {0.4 * sum, 0.6 * sum}}}, floor, "I_o"); };

  // 2 % of |whole|, sums above and below
  EXPECT_NO_THROW(add(kWhole, kWhole * 1.0199, 1e-6));
  EXPECT_NO_THROW(add(kWhole, kWhole * 0.9801, 1e-6));
  EXPECT_NO_THROW(add(-kWhole, -kWhole * 1.0199, 1e-6));
  EXPECT_THROW(add(kWhole, kWhole * 1.0201, 1e-6), CsmCheckError);
  EXPECT_THROW(add(kWhole, kWhole * 0.9799, 1e-6), CsmCheckError);

  // Floors for currents and charges
  EXPECT_NO_THROW(add(10e-6, 10.99e-6, 1e-6));
  EXPECT_NO_THROW(add(10e-6, 9.01e-6, 1e-6));
  EXPECT_THROW(add(10e-6, 11.01e-6, 1e-6), CsmCheckError);
  EXPECT_THROW(add(10e-6, 8.99e-6, 1e-6), CsmCheckError);
  EXPECT_NO_THROW(add(1e-15, 1.099e-15, 1e-16));
  EXPECT_THROW(add(1e-15, 1.101e-15, 1e-16), CsmCheckError);
}

TEST(Additivity, NamesWorstPoint) {
  AdditivityPoint five{"PD_H[1:2]", kWhole, {kOff, kLarge, kSmall * 1.75}};   // 5 % high
  AdditivityPoint three{"PD_H[1:3]", kWhole, {kOff, kLarge, kSmall * 1.45}};  // 3 % high
  for (const auto& points : {std::vector<AdditivityPoint>{five, three}, std::vector<AdditivityPoint>{three, five}}) {
    std::string message = failure([&] { check_additivity(points, 1e-6, "I_o"); });
    EXPECT_TRUE(has(message, "at PD_H[1:2]:")) << message;
  }

  // Equal misses go to the first label
  AdditivityPoint twin = five;
  twin.label = "PD_H[2:3]";
  for (const auto& points : {std::vector<AdditivityPoint>{five, twin}, std::vector<AdditivityPoint>{twin, five}}) {
    std::string message = failure([&] { check_additivity(points, 1e-6, "I_o"); });
    EXPECT_TRUE(has(message, "at PD_H[1:2]:")) << message;
  }
}

TEST(Additivity, GarbledInputThrows) {
  EXPECT_THROW(check_additivity({}, 1e-6, "I_o"), std::invalid_argument);
  EXPECT_THROW(check_additivity({{"p", kWhole, {}}}, 1e-6, "I_o"), std::invalid_argument);
  EXPECT_THROW(check_additivity({{"p", kNaN, {kOff, kLarge}}}, 1e-6, "I_o"), std::invalid_argument);
  EXPECT_THROW(check_additivity({{"p", kWhole, {kOff, INFINITY}}}, 1e-6, "I_o"), std::invalid_argument);
  EXPECT_THROW(check_additivity({{"p", kWhole, {kOff, kLarge, kSmall}}}, kNaN, "I_o"), std::invalid_argument);
  EXPECT_THROW(check_additivity({{"p", kWhole, {kOff, kLarge, kSmall}}}, 0.0, "I_o"), std::invalid_argument);
}
