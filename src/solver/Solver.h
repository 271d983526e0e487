// ============================================================
// Solver.h  Transient solver for chained CSM stages
// ============================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "csm/Model.h"

namespace cupring {

// Piecewise-linear voltage over time, held before the first and after the
// last point; a constant source is one point. Circuit::source checks the
// points before a wave is read.
struct SourceWave {
  std::vector<double> times;
  std::vector<double> volts;
  double at(double time) const;
};

// A CSM placed in a circuit: its `in` and `out` on circuit nodes, its
// internal nodes named INSTANCE/NODE
struct CsmInstance {
  std::string name;
  CsmModel model;
  std::map<std::string, int> nodes;  // model node -> circuit node
};

// Solver below this many free nodes factors a dense matrix, else a sparse one
constexpr int kDenseLimit = 200;

class Circuit {
public:
  // Index of a named node, made on first use; "0" is ground, -1
  int node(const std::string& name);
  const std::vector<std::string>& names() const { return names_; }

  void resistor(const std::string& a, const std::string& b, double ohms);
  void capacitor(const std::string& a, const std::string& b, double farads);
  // Ideal source from `node` to ground
  void source(const std::string& node, const SourceWave& wave);
  // `pins` maps the model's in and out to circuit nodes
  void csm(const std::string& name, const CsmModel& model, const std::map<std::string, std::string>& pins);

  struct TwoTerminal {
    int a = -1;
    int b = -1;
    double value = 0.0;
  };
  const std::vector<TwoTerminal>& resistors() const { return resistors_; }
  const std::vector<TwoTerminal>& capacitors() const { return capacitors_; }
  const std::map<int, SourceWave>& sources() const { return sources_; }
  const std::vector<CsmInstance>& csms() const { return csms_; }

private:
  std::vector<std::string> names_;
  std::map<std::string, int> index_;
  std::vector<TwoTerminal> resistors_;
  std::vector<TwoTerminal> capacitors_;
  std::map<int, SourceWave> sources_;  // node -> its source
  std::vector<CsmInstance> csms_;
};

enum class Integration { backward_euler, trapezoidal };

struct SolverOptions {
  Integration method = Integration::trapezoidal;
  double step = 0.0;  // seconds, fixed for the run
  double stop = 0.0;
  int newton_limit = 200;  // iterations a time point may take
  int halvings = 10;       // times a step that misses the limit is halved
  double voltage_tolerance = 1e-9;  // volts of the last Newton update on every node
  double max_update = 0.5;          // volts a Newton update may move any node
  double gmin = 1e-12;              // siemens from every free node to ground
  // Node voltages at time 0, every node not driven by a source or none, in
  // which case the operating point at time 0 is solved
  std::map<std::string, double> initial;
};

struct Waveforms {
  std::vector<double> times;
  std::map<std::string, std::vector<double>> volts;  // every node
  std::map<std::string, double> source_charge;      // coulombs each source delivered over the run
  long newton_iterations = 0;
  long halved_steps = 0;
  int operating_steps = 0;  // pseudo-transient steps the operating point took, 0 when Newton found it at once
  bool sparse = false;  // sparse LU, at kDenseLimit free nodes and above
};

class SolverError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

// Steps of the pseudo-transient that looks for an operating point when
// Newton from the sources' levels misses it
constexpr int kOperatingSteps = 200;

// Integrates the circuit from 0 to options.stop. Without initial voltages
// the operating point at time 0 is Newton's from every free node at 0 V;
// when that misses, a pseudo-transient from there, the sources held at
// their time-0 levels, backward Euler at options.step doubled after each
// step Newton takes and halved when it misses, runs until Newton of the
// operating point converges from the state it has reached, at most
// kOperatingSteps steps and options.halvings halvings. Throws SolverError naming the time and the node
// where Newton still misses its limit after the last halving, and
// std::invalid_argument on a circuit or options it cannot run.
Waveforms simulate(const Circuit& circuit, const SolverOptions& options);

}  // namespace cupring
