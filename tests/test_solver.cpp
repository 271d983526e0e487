// ============================================================
// test_solver.cpp  Transient solver against closed forms and ngspice
// ============================================================
#include <gtest/gtest.h>

#include <Eigen/Dense>
#include <cmath>
#include <complex>
#include <functional>
#include <utility>

#include "Support.h"
#include "csm/ModelFile.h"
#include "solver/Solver.h"
#include "waveform/Crossing.h"

using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/solver";

// Value of a recorded node at the sample nearest `time`
double sample(const Waveforms& waves, const std::string& node, double time) {
  const std::vector<double>& t = waves.times;
  size_t i = std::lower_bound(t.begin(), t.end(), time - 1e-18) - t.begin();
  return waves.volts.at(node)[i];
}

// ------------------------------------------------------------
// One RC section
// ------------------------------------------------------------

constexpr double kR = 1e3;
constexpr double kC = 1e-12;
constexpr double kTau = kR * kC;

// 1 V source on in from t = 0, node a at 0 V
Waveforms rc_step(Integration method, double step, int newton_limit = 200) {
  Circuit circuit;
  circuit.source("in", {{0.0}, {1.0}});
  circuit.resistor("in", "a", kR);
  circuit.capacitor("a", "0", kC);
  SolverOptions options;
  options.method = method;
  options.step = step;
  options.stop = 5 * kTau;
  options.initial = {{"a", 0.0}};
  options.newton_limit = newton_limit;
  return simulate(circuit, options);
}

// Largest error of node a against 1 - exp(-t / tau)
double worst_error(const Waveforms& waves) {
  double worst = 0.0;
  for (size_t k = 0; k < waves.times.size(); ++k)
    worst = std::max(worst, std::abs(waves.volts.at("a")[k] - (1.0 - std::exp(-waves.times[k] / kTau))));
  return worst;
}

// ------------------------------------------------------------
// Linear system x' = A x + b u, u a ramp from 0 to 1 over `ramp`, then 1
// ------------------------------------------------------------

struct LinearSystem {
  Eigen::MatrixXd a;
  Eigen::VectorXd b;
};

// Closed form by the eigenvectors of A: on u = alpha + beta t the particular
// solution is -A^-1 b (alpha + beta t) - A^-2 b beta
Eigen::VectorXd linear_response(const LinearSystem& system, double ramp, double time) {
  Eigen::EigenSolver<Eigen::MatrixXd> eigen(system.a);
  Eigen::MatrixXcd p = eigen.eigenvectors();
  Eigen::MatrixXcd p_inverse = p.inverse();
  Eigen::VectorXcd lambda = eigen.eigenvalues();
  auto propagate = [&](const Eigen::VectorXd& x, double t) {
    Eigen::VectorXcd y = p_inverse * x.cast<std::complex<double>>();
    for (int k = 0; k < y.size(); ++k) y[k] *= std::exp(lambda[k] * t);
    return Eigen::VectorXd((p * y).real());
  };
  Eigen::MatrixXd a_inverse = system.a.inverse();
  auto particular = [&](double alpha, double beta, double t) {
    return Eigen::VectorXd(-a_inverse * system.b * (alpha + beta * t) - a_inverse * a_inverse * system.b * beta);
  };
  Eigen::VectorXd zero = Eigen::VectorXd::Zero(system.b.size());
  double first = std::min(time, ramp);
  Eigen::VectorXd x = particular(0.0, 1.0 / ramp, first) + propagate(zero - particular(0.0, 1.0 / ramp, 0.0), first);
  if (time <= ramp) return x;
  Eigen::VectorXd settled = particular(1.0, 0.0, 0.0);
  return settled + propagate(x - settled, time - ramp);
}

// ------------------------------------------------------------
// Linear chain model of tests/cases/solver
// ------------------------------------------------------------

constexpr double kLoad = 100e-15;
constexpr double kRamp = 1e-12;

// x1 = in through 1 mS into 10 fF, x2 = x1 through 0.5 mS into 30 fF, out
// from x2 by 2 mS and from x1 by 0.7 mS into 20 fF and the load
LinearSystem chain_system() {
  double g1 = 1e-3, g2 = 0.5e-3, ga = 2e-3, gb = 0.7e-3;
  double c1 = 10e-15, c2 = 30e-15, co = 20e-15 + kLoad;
  LinearSystem system;
  system.a = Eigen::MatrixXd::Zero(3, 3);
  system.a << -g1 / c1, 0, 0,
              g2 / c2, -g2 / c2, 0,
              gb / co, ga / co, -(ga + gb) / co;
  system.b = Eigen::VectorXd::Zero(3);
  system.b << g1 / c1, 0, 0;
  return system;
}

Waveforms chain_run(const CsmModel& model, Integration method) {
  Circuit circuit;
  circuit.source("a", {{0.0, kRamp}, {0.0, 1.0}});
  circuit.csm("u1", model, {{"in", "a"}, {"out", "y"}});
  circuit.capacitor("y", "0", kLoad);
  SolverOptions options;
  options.method = method;
  options.step = 0.1e-12;
  options.stop = 500e-12;
  options.initial = {{"y", 0.0}, {"u1/x1", 0.0}, {"u1/x2", 0.0}};
  return simulate(circuit, options);
}

void expect_chain(const Waveforms& waves, double tolerance) {
  LinearSystem system = chain_system();
  for (double time : {1e-12, 5e-12, 20e-12, 50e-12, 100e-12, 200e-12, 400e-12}) {
    SCOPED_TRACE("at " + format_number(time) + " s");
    Eigen::VectorXd exact = linear_response(system, kRamp, time);
    EXPECT_NEAR(sample(waves, "u1/x1", time), exact[0], tolerance);
    EXPECT_NEAR(sample(waves, "u1/x2", time), exact[1], tolerance);
    EXPECT_NEAR(sample(waves, "y", time), exact[2], tolerance);
  }
}

// ------------------------------------------------------------
// One-stage model of a nonlinear conductance from out to in
// ------------------------------------------------------------

// Current into out of g (in - out) + k (in - out)^3 on 41 points a side
CsmModel cubic_model(double g, double k) {
  CsmModel model;
  model.cell = "cubic";
  model.arc = "in-out";
  model.corner = "tt";
  CsmStage stage;
  stage.node = "out";
  stage.fan_in = {"in"};
  std::vector<double> grid;
  for (int i = 0; i <= 40; ++i) grid.push_back(-0.5 + 0.05 * i);
  stage.current = {{"out", "in"}, {grid, grid}, {}, "A"};
  for (double out : grid)
    for (double in : grid) {
      double d = in - out;
      stage.current.values.push_back(g * d + k * d * d * d);
    }
  model.stages = {stage};
  model.input_charge = {"in", {{"in"}, {{-0.5, 1.5}}, {0.0, 0.0}, "C"}};
  return model;
}

// A 20 ps ramp to 1.5 V on in with out at 0 V and 1 pF on out
Waveforms cubic_step(int newton_limit, int halvings, double step) {
  Circuit circuit;
  circuit.source("a", {{0.0, 20e-12}, {0.0, 1.5}});
  circuit.csm("u1", cubic_model(1e-6, 0.05), {{"in", "a"}, {"out", "y"}});
  circuit.capacitor("y", "0", 1e-12);
  SolverOptions options;
  options.step = step;
  options.stop = 400e-12;
  options.initial = {{"y", 0.0}};
  options.newton_limit = newton_limit;
  options.halvings = halvings;
  return simulate(circuit, options);
}

// The run must stop with a SolverError holding every part
void expect_solver_error(const std::function<void()>& run, const std::vector<std::string>& parts) {
  try {
    run();
    ADD_FAILURE() << "the run passed";
  } catch (const SolverError& error) {
    std::string message = error.what();
    for (const std::string& part : parts) EXPECT_NE(message.find(part), std::string::npos) << message;
  }
}

}  // namespace

// ============================================================
// Sources
// ============================================================

TEST(SourceWave, HoldsItsEndsAndInterpolatesBetween) {
  SourceWave wave{{1e-9, 3e-9}, {0.2, 1.0}};
  EXPECT_DOUBLE_EQ(wave.at(0.0), 0.2);
  EXPECT_DOUBLE_EQ(wave.at(1.5e-9), 0.4);
  EXPECT_DOUBLE_EQ(wave.at(2.5e-9), 0.8);
  EXPECT_DOUBLE_EQ(wave.at(4e-9), 1.0);
}

TEST(SourceWave, GarbledWavesAreRefused) {
  Circuit circuit;
  EXPECT_THROW(circuit.source("a", {{0.0, 1e-9}, {0.0}}), std::invalid_argument);
  EXPECT_THROW(circuit.source("a", {{}, {}}), std::invalid_argument);
  EXPECT_THROW(circuit.source("a", {{1e-9, 1e-9}, {0.0, 1.0}}), std::invalid_argument);
  EXPECT_THROW(circuit.source("a", {{0.0, NAN}, {0.0, 1.0}}), std::invalid_argument);
  EXPECT_THROW(circuit.source("0", {{0.0}, {1.0}}), std::invalid_argument);
  circuit.source("a", {{0.0}, {1.0}});
  EXPECT_THROW(circuit.source("a", {{0.0}, {1.0}}), std::invalid_argument);
}

// ============================================================
// Linear RC
// ============================================================

// No resistor to ground, so the source's charge ends on the capacitors to
// ground; C3 between a and b holds equal and opposite charges. The run stops
// while the source's falling edge still drives current.
TEST(Rc, ChargeIsConservedOverTheRun) {
  for (Integration method : {Integration::trapezoidal, Integration::backward_euler}) {
    Circuit circuit;
    circuit.source("in", {{0.0, 50e-12, 1e-9, 1.2e-9}, {0.0, 1.0, 1.0, 0.3}});
    circuit.resistor("in", "a", 200.0);
    circuit.capacitor("a", "0", 1e-12);
    circuit.resistor("a", "b", 2e3);
    circuit.capacitor("b", "0", 0.5e-12);
    circuit.capacitor("a", "b", 0.2e-12);
    SolverOptions options;
    options.method = method;
    options.step = 10e-12;
    options.stop = 1.1e-9;
    options.initial = {{"a", 0.0}, {"b", 0.0}};
    Waveforms waves = simulate(circuit, options);
    EXPECT_GT(std::abs(waves.volts.at("in").back() - waves.volts.at("a").back()), 0.05);
    double stored = 1e-12 * waves.volts.at("a").back() + 0.5e-12 * waves.volts.at("b").back();
    EXPECT_GT(stored, 0.2e-12);
    EXPECT_NEAR(waves.source_charge.at("in"), stored, 1e-15);
  }
}

TEST(Rc, TrapezoidalRuleMatchesTheExponential) {
  Waveforms waves = rc_step(Integration::trapezoidal, kTau / 100);
  for (size_t k = 1; k < waves.times.size(); ++k) {
    double exact = 1.0 - std::exp(-waves.times[k] / kTau);
    ASSERT_NEAR(waves.volts.at("a")[k], exact, 1e-3 * exact) << "at " << waves.times[k] << " s";
  }
}

// Backward Euler gives 1 - (1 + h/tau)^-n, which lags the exponential by at
// most exp(-t/tau) (exp(t h / (2 tau^2)) - 1), about h / (2 e tau) at t = tau
TEST(Rc, BackwardEulerWithinItsFirstOrderBound) {
  double h = kTau / 100;
  Waveforms waves = rc_step(Integration::backward_euler, h);
  for (size_t k = 1; k < waves.times.size(); ++k) {
    double t = waves.times[k];
    double error = (1.0 - std::exp(-t / kTau)) - waves.volts.at("a")[k];
    double bound = std::exp(-t / kTau) * (std::exp(t * h / (2 * kTau * kTau)) - 1.0);
    ASSERT_GE(error, 0.0) << "at " << t << " s";
    ASSERT_LE(error, bound) << "at " << t << " s";
  }
  EXPECT_NEAR(worst_error(waves), h / (2 * std::exp(1.0) * kTau), 0.02 * h / (2 * std::exp(1.0) * kTau));
}

TEST(Rc, HalvingTheStepHalvesBackwardEulersError) {
  double coarse = worst_error(rc_step(Integration::backward_euler, kTau / 100));
  double fine = worst_error(rc_step(Integration::backward_euler, kTau / 200));
  EXPECT_NEAR(coarse / fine, 2.0, 0.05);
}

// An independent trapezoidal rule on the ladder's matrices: (C/h + G/2) v+
// = (C/h - G/2) v + g (u+ + u) / 2, on both sides of the dense limit
TEST(Rc, LadderOnDenseAndSparseMatricesMatchesItsMatrices) {
  for (int sections : {kDenseLimit - 1, kDenseLimit}) {
    SCOPED_TRACE(std::to_string(sections) + " sections");
    double r = 100.0, c = 10e-15, h = 0.5e-12;
    Circuit circuit;
    circuit.source("n0", {{0.0, 20e-12}, {0.0, 1.0}});
    SolverOptions options;
    options.step = h;
    options.stop = 200e-12;
    options.gmin = 0.0;
    for (int k = 1; k <= sections; ++k) {
      circuit.resistor("n" + std::to_string(k - 1), "n" + std::to_string(k), r);
      circuit.capacitor("n" + std::to_string(k), "0", c);
      options.initial["n" + std::to_string(k)] = 0.0;
    }
    Waveforms waves = simulate(circuit, options);
    EXPECT_EQ(waves.sparse, sections >= kDenseLimit);

    Eigen::MatrixXd g = Eigen::MatrixXd::Zero(sections, sections);
    for (int k = 0; k < sections; ++k) {
      g(k, k) += 1.0 / r;
      if (k + 1 < sections) {
        g(k, k) += 1.0 / r;
        g(k, k + 1) -= 1.0 / r;
        g(k + 1, k) -= 1.0 / r;
      }
    }
    Eigen::MatrixXd left = Eigen::MatrixXd::Identity(sections, sections) * (c / h) + g / 2;
    Eigen::MatrixXd right = Eigen::MatrixXd::Identity(sections, sections) * (c / h) - g / 2;
    Eigen::PartialPivLU<Eigen::MatrixXd> lu(left);
    Eigen::VectorXd v = Eigen::VectorXd::Zero(sections);
    SourceWave input{{0.0, 20e-12}, {0.0, 1.0}};
    for (size_t n = 1; n < waves.times.size(); ++n) {
      Eigen::VectorXd rhs = right * v;
      rhs[0] += (input.at(waves.times[n]) + input.at(waves.times[n - 1])) / (2 * r);
      v = lu.solve(rhs);
    }
    for (int k : {1, 2, 10, 40}) EXPECT_NEAR(waves.volts.at("n" + std::to_string(k)).back(), v[k - 1], 1e-9);
  }
}

// A 500 ohm driver into 200 fF, 1 kohm and 300 fF, against ngspice's own
// trapezoidal run of the same network
TEST(Rc, PiNetworkAgreesWithNgspice) {
  Circuit circuit;
  circuit.source("in", {{0.0, 100e-12}, {0.0, 1.0}});
  circuit.resistor("in", "a", 500.0);
  circuit.capacitor("a", "0", 200e-15);
  circuit.resistor("a", "b", 1e3);
  circuit.capacitor("b", "0", 300e-15);
  SolverOptions options;
  options.step = 0.1e-12;
  options.stop = 1e-9;
  options.initial = {{"a", 0.0}, {"b", 0.0}};
  Waveforms waves = simulate(circuit, options);

  Runner runner = fresh_runner("solver_pi");
  RunRequest request;
  request.name = "pi-RC";
  request.folder = std::string(CUPRING_ROOT) + "/build/test-runs";
  request.deck =
      "pi-RC of the solver's test\n"
      "vin in 0 pwl(0 0 100p 1)\n"
      "rs in a 500\n"
      "c1 a 0 200f\n"
      "r1 a b 1k\n"
      "c2 b 0 300f\n"
      ".control\n"
      "set num_threads=1\n"
      "tran 0.1p 1n 0 0.1p\n"
      "meas tran vb_200p find v(b) at=200p\n"
      "meas tran vb_400p find v(b) at=400p\n"
      "quit\n"
      ".endc\n"
      ".end\n";
  request.measures = {"vb_200p", "vb_400p"};
  RunResult run = runner.run_all({request}).front();
  EXPECT_NEAR(sample(waves, "b", 200e-12), run.values.at("vb_200p"), 1e-4 * run.values.at("vb_200p"));
  EXPECT_NEAR(sample(waves, "b", 400e-12), run.values.at("vb_400p"), 1e-4 * run.values.at("vb_400p"));
}

// ============================================================
// CSM instances
// ============================================================

TEST(Csm, LinearChainMatchesTheClosedForm) {
  CsmModel model = read_csm_model(kCases + "/linear_chain.csm.json");
  Waveforms waves = chain_run(model, Integration::trapezoidal);
  expect_chain(waves, 1e-4);

  // Q_in = 5 fF x V(in), and no stage current flows from the source
  EXPECT_NEAR(waves.source_charge.at("a"), 5e-15, 1e-19);
}

TEST(Csm, SegmentsOfUnequalSizeInEitherOrder) {
  CsmModel model = read_csm_model(kCases + "/linear_chain.csm.json");
  ASSERT_EQ(model.stages.size(), 4u);
  ASSERT_NE(model.stages[2].current.values, model.stages[3].current.values);
  Waveforms forward = chain_run(model, Integration::trapezoidal);
  std::swap(model.stages[2], model.stages[3]);
  Waveforms swapped = chain_run(model, Integration::trapezoidal);
  expect_chain(swapped, 1e-4);
  for (size_t k = 0; k < forward.times.size(); k += 97)
    EXPECT_NEAR(forward.volts.at("y")[k], swapped.volts.at("y")[k], 1e-12);
}

// x1 as the latency node: its 10 fF as the latency capacitance instead of a
// charge table gives the same chain
TEST(Csm, LatencyNodeHoldsItsCapacitance) {
  CsmModel model = read_csm_model(kCases + "/linear_chain.csm.json");
  ASSERT_EQ(model.stages[0].node, "x1");
  model.stages[0].charges.clear();
  model.latency_node = "x1";
  model.latency_capacitance = 10e-15;
  expect_chain(chain_run(model, Integration::trapezoidal), 1e-4);
  model.latency_capacitance = 20e-15;
  Waveforms doubled = chain_run(model, Integration::trapezoidal);
  EXPECT_LT(sample(doubled, "u1/x1", 10e-12), sample(chain_run(read_csm_model(kCases + "/linear_chain.csm.json"),
                                                               Integration::trapezoidal),
                                                     "u1/x1", 10e-12) - 0.05);
}

// The chain's output drives a second chain's input, whose 5 fF of Q_in then
// loads the first chain's out beside its own load
TEST(Csm, ChainsIntoAnotherModelsInput) {
  CsmModel model = read_csm_model(kCases + "/linear_chain.csm.json");
  Circuit circuit;
  circuit.source("a", {{0.0, kRamp}, {0.0, 1.0}});
  circuit.csm("u1", model, {{"in", "a"}, {"out", "y"}});
  circuit.capacitor("y", "0", kLoad - 5e-15);
  circuit.csm("u2", model, {{"in", "y"}, {"out", "z"}});
  circuit.capacitor("z", "0", kLoad);
  SolverOptions options;
  options.step = 0.1e-12;
  options.stop = 500e-12;
  options.initial = {{"y", 0.0}, {"z", 0.0}, {"u1/x1", 0.0}, {"u1/x2", 0.0}, {"u2/x1", 0.0}, {"u2/x2", 0.0}};
  Waveforms waves = simulate(circuit, options);
  expect_chain(waves, 1e-4);
  EXPECT_GT(sample(waves, "z", 500e-12), 0.5);
  EXPECT_LT(sample(waves, "z", 500e-12), sample(waves, "y", 500e-12));
}

TEST(Csm, UnknownPinsAndNodesAreRefused) {
  CsmModel model = read_csm_model(kCases + "/linear_chain.csm.json");
  Circuit circuit;
  EXPECT_THROW(circuit.csm("u1", model, {{"in", "a"}}), std::invalid_argument);
  EXPECT_THROW(circuit.csm("u1", model, {{"in", "a"}, {"out", "y"}, {"en", "e"}}), std::invalid_argument);
  CsmModel wrong = model;
  wrong.stages[1].fan_in = {"x3"};
  wrong.stages[1].current.axes = {"x2", "x3"};
  EXPECT_THROW(circuit.csm("u1", wrong, {{"in", "a"}, {"out", "y"}}), std::invalid_argument);
  circuit.csm("u1", model, {{"in", "a"}, {"out", "y"}});
  EXPECT_THROW(circuit.csm("u1", model, {{"in", "b"}, {"out", "z"}}), std::invalid_argument);
}

// ============================================================
// Newton limit and halving
// ============================================================

// A linear step solves in one iteration and is confirmed by a second. With
// one allowed, the first step is halved ten times and stops at 100 ps / 1024.
TEST(Newton, LinearStepNeedsExactlyTwoIterations) {
  Waveforms waves = rc_step(Integration::trapezoidal, kTau / 10, 2);
  EXPECT_EQ(waves.halved_steps, 0);
  expect_solver_error([] { rc_step(Integration::trapezoidal, kTau / 10, 1); },
                      {"limit of 1 iterations at t = 9.765625e-14 s", "on node a", "after 10 halvings"});
}

// The first 20 ps step needs more than four iterations and its 10 ps
// halves fewer, so with a limit of four it is taken as two halves, as a
// run at 10 ps takes it, the second half at the source's end; no later step
// is halved
TEST(Newton, StepPastTheLimitIsHalved) {
  Waveforms halved = cubic_step(4, 10, 20e-12);
  Waveforms fine = cubic_step(200, 10, 10e-12);
  Waveforms whole = cubic_step(200, 10, 20e-12);
  EXPECT_EQ(halved.halved_steps, 1);
  EXPECT_EQ(whole.halved_steps, 0);
  EXPECT_NEAR(sample(halved, "y", 20e-12), sample(fine, "y", 20e-12), 1e-9);
  EXPECT_GT(std::abs(sample(whole, "y", 20e-12) - sample(fine, "y", 20e-12)), 1e-3);
  expect_solver_error([] { cubic_step(4, 0, 20e-12); },
                      {"limit of 4 iterations at t = 2e-11 s", "on node y", "after 0 halvings"});
}

// A current of -1 mA atan((out - 0.9) / 0.05) into 1 fF, with steps of
// 1 ns by backward Euler: from 0 V a whole Newton update overshoots the root
// further each time, so only the damped update settles at 0.9 V
TEST(Newton, DampedUpdateReachesAnArctangentRoot) {
  CsmModel model;
  CsmStage stage;
  stage.node = "out";
  std::vector<double> grid;
  for (int i = 0; i <= 250; ++i) grid.push_back(-0.5 + 0.01 * i);
  stage.current = {{"out"}, {grid}, {}, "A"};
  for (double out : grid) stage.current.values.push_back(-1e-3 * std::atan((out - 0.9) / 0.05));
  model.stages = {stage};
  model.input_charge = {"in", {{"in"}, {{-0.5, 2.0}}, {0.0, 0.0}, "C"}};
  Circuit circuit;
  circuit.source("a", {{0.0}, {0.0}});
  circuit.csm("u1", model, {{"in", "a"}, {"out", "y"}});
  circuit.capacitor("y", "0", 1e-15);
  SolverOptions options;
  options.method = Integration::backward_euler;
  options.step = 1e-9;
  options.stop = 10e-9;
  options.initial = {{"y", 0.0}};
  Waveforms waves = simulate(circuit, options);
  EXPECT_EQ(waves.halved_steps, 0);
  EXPECT_NEAR(waves.volts.at("y").back(), 0.9, 1e-6);
}

TEST(Newton, OperatingPointFromTheSources) {
  Circuit circuit;
  circuit.source("in", {{0.0}, {1.2}});
  circuit.resistor("in", "a", 1e3);
  circuit.resistor("a", "0", 3e3);
  circuit.capacitor("a", "0", 1e-12);
  SolverOptions options;
  options.step = 1e-12;
  options.stop = 2e-12;
  Waveforms waves = simulate(circuit, options);
  EXPECT_NEAR(waves.volts.at("a").front(), 0.9, 1e-8);
  EXPECT_NEAR(waves.volts.at("a").back(), 0.9, 1e-8);
}

// A made-up two-node model shaped after the pad's merged gate (doc/csm.rst,
// section 6.1) on six grid points a volt: x pulled toward its root
// between 2.838 and 3.63 V, out pulled up while x is low and down once it
// is high. From 0 V Newton's first update puts out below the grid, where
// the slope is 0 and out walks on downward; the pseudo-transient leads both
// in. By hand: I_x crosses 0 at 2.838 + 0.792 * 1.878 / (1.878 + 1.674) =
// 3.25875 V; there I_out is 30.855 mA at -0.33 V and -36.128 mA at
// 0.462 V, so out sits at -0.33 + 0.792 * 30.855 / 66.983 = 0.0348 V.
TEST(Newton, OperatingPointByPseudoTransient) {
  std::vector<double> grid{-0.33, 0.462, 1.254, 2.046, 2.838, 3.63};
  CsmModel model;
  model.internal_nodes = {"x"};
  CsmStage x_stage;
  x_stage.node = "x";
  x_stage.current = {{"x"}, {grid}, {4.74e-3, 4.499e-3, 4.211e-3, 3.658e-3, 1.878e-3, -1.674e-3}, "A"};
  x_stage.charges = {{"x", {{"x"}, {grid}, {}, "C"}}};
  for (double v : grid) x_stage.charges[0].table.values.push_back(1e-12 * v);
  CsmStage out_stage;
  out_stage.node = "out";
  out_stage.fan_in = {"x"};
  out_stage.current = {{"out", "x"}, {grid, grid},
                       {43.511, 29.166, 24.694, 23.342, 28.199, 33.224,    // out = -0.33 V
                        40.641, 26.922, 8.667, -17.89, -31.693, -40.081,   // 0.462 V
                        36.809, 24.427, 6.793, -25.865, -52.301, -75.585,  // 1.254 V
                        29.144, 20.544, 4.763, -27.86, -56.529, -82.981,   // 2.046 V
                        13.357, 10.376, 0.253, -29.195, -58.772, -86.375,  // 2.838 V
                        -11.07, -9.181, -13.384, -34.494, -60.089, -88.753},
                       "A"};
  for (double& value : out_stage.current.values) value *= 1e-3;
  out_stage.charges = {{"out", {{"out"}, {grid}, {}, "C"}}};
  for (double v : grid) out_stage.charges[0].table.values.push_back(2e-12 * v);
  model.stages = {x_stage, out_stage};
  model.input_charge = {"in", {{"in"}, {{-0.33, 3.63}}, {0.0, 0.0}, "C"}};
  Circuit circuit;
  circuit.source("a", {{0.0}, {0.0}});
  circuit.csm("u1", model, {{"in", "a"}, {"out", "y"}});
  SolverOptions options;
  options.step = 1e-12;
  options.stop = 2e-12;
  Waveforms waves = simulate(circuit, options);
  EXPECT_GT(waves.operating_steps, 0);
  double x = 2.838 + 0.792 * 1.878 / (1.878 + 1.674);
  double b = (x - 2.838) / 0.792;
  double low = 28.199 * (1 - b) + 33.224 * b, high = -31.693 * (1 - b) - 40.081 * b;
  EXPECT_NEAR(waves.volts.at("u1/x").front(), x, 1e-6);
  EXPECT_NEAR(waves.volts.at("y").front(), -0.33 + 0.792 * low / (low - high), 1e-6);
  EXPECT_NEAR(waves.volts.at("y").back(), -0.33 + 0.792 * low / (low - high), 1e-6);

  // A steady 1 mA into 1 pF has no operating point short of 1e9 V across
  // gmin: Newton misses it and so does the pseudo-transient, whose steps
  // Newton misses in turn until the step has been halved ten times
  CsmModel pump;
  CsmStage push;
  push.node = "out";
  push.current = {{"out"}, {{0.0, 1.0}}, {1e-3, 1e-3}, "A"};
  pump.stages = {push};
  pump.input_charge = model.input_charge;
  Circuit charged;
  charged.source("a", {{0.0}, {0.0}});
  charged.csm("u1", pump, {{"in", "a"}, {"out", "y"}});
  charged.capacitor("y", "0", 1e-12);
  expect_solver_error([&] { simulate(charged, options); },
                      {"operating point at t = 0 s", "on node y",
                       "pseudo-transient steps of the most " + std::to_string(kOperatingSteps)});
}

TEST(Newton, PartialInitialVoltagesAreRefused) {
  Circuit circuit;
  circuit.source("in", {{0.0}, {1.0}});
  circuit.resistor("in", "a", 1e3);
  circuit.resistor("a", "b", 1e3);
  circuit.capacitor("b", "0", 1e-12);
  SolverOptions options;
  options.step = 1e-12;
  options.stop = 1e-11;
  options.initial = {{"a", 0.0}};
  EXPECT_THROW(simulate(circuit, options), std::invalid_argument);
  options.initial = {{"a", 0.0}, {"b", 0.0}, {"in", 0.0}};
  EXPECT_THROW(simulate(circuit, options), std::invalid_argument);
  options.initial = {{"a", 0.0}, {"b", 0.0}, {"c", 0.0}};
  EXPECT_THROW(simulate(circuit, options), std::invalid_argument);
  options.initial = {{"a", 0.0}, {"b", 0.0}};
  options.step = 0.0;
  EXPECT_THROW(simulate(circuit, options), std::invalid_argument);
}

// ============================================================
// Crossing rule
// ============================================================

// Input 0 to 1.8 V over 0 to 1 ns and back over 2 to 3 ns, output the
// other way in coarse samples. By hand: the input is at 0.9 V at 0.5 ns
// and 2.5 ns. The output falls through 0.9 V at 1 + 0.9/1.2 = 1.75 ns, so
// the fall's delay is 1.25 ns, and through 1.44 V at 1.3 ns and 0.36 V at
// 2 + 0.24/0.6 = 2.4 ns, a 1.1 ns slew. It rises through 0.36 V at
// 3 + 0.36/0.9 = 3.4 ns, 0.9 V at 3 + 0.9/0.9 = 4.0 ns and 1.44 V at
// 4 + 0.54/0.9 = 4.6 ns: a delay of 1.5 ns and a 1.2 ns slew.
TEST(Crossing, DelayAndSlewByHandOnBothEdges) {
  std::vector<double> times{0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9};
  std::vector<double> input{0, 1.8, 1.8, 0, 0, 0, 0};
  std::vector<double> output{1.8, 1.8, 0.6, 0, 0.9, 1.8, 1.8};
  EXPECT_NEAR(measured_delay(times, input, 0, 1.8, true, output, 0, 1.8, false, 0.5), 1.25e-9, 1e-18);
  EXPECT_NEAR(measured_slew(times, output, 0, 1.8, 0.2, 0.8, 1.0, false), 1.1e-9, 1e-18);
  EXPECT_NEAR(measured_delay(times, input, 0, 1.8, false, output, 0, 1.8, true, 0.5), 1.5e-9, 1e-18);
  EXPECT_NEAR(measured_slew(times, output, 0, 1.8, 0.2, 0.8, 1.0, true), 1.2e-9, 1e-18);
  EXPECT_THROW(measured_delay(times, input, 0, 1.8, true, std::vector<double>(7, 0.0), 0, 1.8, false, 0.5),
               std::runtime_error);
}
