// ============================================================
// Solver.cpp  Transient solver for chained CSM stages
// ============================================================
#include "solver/Solver.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>
#include <sstream>

#include <Eigen/Dense>
#include <Eigen/Sparse>
#include <Eigen/SparseLU>

#include "csm/ModelFile.h"
#include "util/Text.h"

namespace cupring {

// ============================================================
// Sources and circuit
// ============================================================

double SourceWave::at(double time) const {
  if (time <= times.front()) return volts.front();
  if (time >= times.back()) return volts.back();
  size_t i = std::upper_bound(times.begin(), times.end(), time) - times.begin();
  double t0 = times[i - 1];
  double t1 = times[i];
  return volts[i - 1] + (time - t0) / (t1 - t0) * (volts[i] - volts[i - 1]);
}

int Circuit::node(const std::string& name) {
  if (name.empty()) throw std::invalid_argument("empty node name");
  if (name == "0") return -1;
  auto found = index_.find(name);
  if (found != index_.end()) return found->second;
  int index = static_cast<int>(names_.size());
  names_.push_back(name);
  index_[name] = index;
  return index;
}

void Circuit::resistor(const std::string& a, const std::string& b, double ohms) {
  if (!(ohms > 0.0) || !std::isfinite(ohms))
    throw std::invalid_argument("resistor " + a + " " + b + " of " + format_number(ohms) + " ohm");
  if (a == b) throw std::invalid_argument("resistor from " + a + " to itself");
  resistors_.push_back({node(a), node(b), ohms});
}

void Circuit::capacitor(const std::string& a, const std::string& b, double farads) {
  if (!(farads > 0.0) || !std::isfinite(farads))
    throw std::invalid_argument("capacitor " + a + " " + b + " of " + format_number(farads) + " F");
  if (a == b) throw std::invalid_argument("capacitor from " + a + " to itself");
  capacitors_.push_back({node(a), node(b), farads});
}

void Circuit::source(const std::string& name, const SourceWave& wave) {
  if (wave.times.empty() || wave.times.size() != wave.volts.size())
    throw std::invalid_argument("source on " + name + ": " + std::to_string(wave.times.size()) + " times and " +
                                std::to_string(wave.volts.size()) + " values");
  for (size_t i = 0; i < wave.times.size(); ++i) {
    if (!std::isfinite(wave.times[i]) || !std::isfinite(wave.volts[i]))
      throw std::invalid_argument("source on " + name + ": point " + std::to_string(i) + " is not finite");
    if (i > 0 && !(wave.times[i] > wave.times[i - 1]))
      throw std::invalid_argument("source on " + name + ": time " + format_number(wave.times[i]) +
                                  " s does not rise above " + format_number(wave.times[i - 1]) + " s");
  }
  int index = node(name);
  if (index < 0) throw std::invalid_argument("source on ground");
  if (sources_.count(index)) throw std::invalid_argument("second source on " + name);
  sources_[index] = wave;
}

void Circuit::csm(const std::string& name, const CsmModel& model, const std::map<std::string, std::string>& pins) {
  for (const auto& instance : csms_)
    if (instance.name == name) throw std::invalid_argument("second CSM named " + name);
  for (const auto& [pin, net] : pins)
    if (pin != "in" && pin != "out") throw std::invalid_argument("CSM " + name + ": unknown pin " + pin);
  for (const char* pin : {"in", "out"})
    if (!pins.count(pin)) throw std::invalid_argument("CSM " + name + ": pin " + pin + " not connected");
  try {
    check_csm_model(model, "CSM " + name);
  } catch (const std::runtime_error& error) {
    throw std::invalid_argument(error.what());
  }

  CsmInstance instance{name, model, {}};
  instance.nodes["in"] = node(pins.at("in"));
  instance.nodes["out"] = node(pins.at("out"));
  for (const std::string& internal : model.internal_nodes) instance.nodes[internal] = node(name + "/" + internal);

  csms_.push_back(std::move(instance));
}

// ============================================================
// Node equations
// ============================================================

namespace {

using Triplets = std::vector<Eigen::Triplet<double>>;

// A table value that lands on one node, as charge or as current leaving it
struct TableTerm {
  const CsmTable* table = nullptr;
  std::vector<int> axes;  // circuit node of each axis, -1 for ground
  int node = -1;
  double sign = 1.0;
};

// Charges q and currents i leaving each node, and their derivatives over
// the free nodes
struct Evaluation {
  std::vector<double> q, i;
  Triplets dq, di;
};

class Equations {
 public:
  Equations(const Circuit& circuit, const SolverOptions& options) : circuit_(circuit), options_(options) {
    count_ = static_cast<int>(circuit.names().size());
    unknown_.assign(count_, -1);
    for (int n = 0; n < count_; ++n)
      if (!circuit.sources().count(n)) {
        unknown_[n] = static_cast<int>(free_.size());
        free_.push_back(n);
      }

    // Table terms of every CSM
    for (const CsmInstance& instance : circuit.csms()) {
      auto term = [&](const CsmTable& table, const std::string& node, double sign) {
        TableTerm t;
        t.table = &table;
        for (const std::string& axis : table.axes) t.axes.push_back(instance.nodes.at(axis));
        t.node = instance.nodes.at(node);
        t.sign = sign;
        return t;
      };
      for (const CsmStage& stage : instance.model.stages) {
        currents_.push_back(term(stage.current, stage.node, -1.0));
        for (const CsmCharge& charge : stage.charges) charges_.push_back(term(charge.table, charge.terminal, 1.0));
      }
      if (!instance.model.input_charge.table.values.empty())
        charges_.push_back(term(instance.model.input_charge.table, instance.model.input_charge.terminal, 1.0));
      if (!instance.model.latency_node.empty() && instance.model.latency_capacitance > 0.0)
        latencies_.push_back({instance.nodes.at(instance.model.latency_node), instance.model.latency_capacitance});
    }

    // Every free node needs an element
    std::vector<char> touched(count_, 0);
    for (const auto& r : circuit.resistors()) mark(touched, {r.a, r.b});
    for (const auto& c : circuit.capacitors()) mark(touched, {c.a, c.b});
    for (const auto& t : charges_) mark(touched, {t.node});
    for (const auto& t : currents_) mark(touched, {t.node});
    for (const auto& [node, farads] : latencies_) mark(touched, {node});
    for (int n : free_)
      if (!touched[n]) throw std::invalid_argument("node " + circuit.names()[n] + " has no element");
  }

  int count() const { return count_; }
  int unknowns() const { return static_cast<int>(free_.size()); }
  int free_node(int u) const { return free_[u]; }
  int unknown(int node) const { return node < 0 ? -1 : unknown_[node]; }

  // Source values at one time on the full vector
  void drive(std::vector<double>& volts, double time) const {
    for (const auto& [node, wave] : circuit_.sources()) volts[node] = wave.at(time);
  }

  void evaluate(const std::vector<double>& v, bool derivatives, Evaluation& e) const {
    e.q.assign(count_, 0.0);
    e.i.assign(count_, 0.0);
    e.dq.clear();
    e.di.clear();
    auto at = [&](int node) { return node < 0 ? 0.0 : v[node]; };
    auto add = [&](Triplets& m, int row, int col, double value) {
      int r = unknown(row), c = unknown(col);
      if (r >= 0 && c >= 0) m.emplace_back(r, c, value);
    };
    auto two_terminal = [&](std::vector<double>& sum, Triplets& m, int a, int b, double g) {
      double flow = g * (at(a) - at(b));
      if (a >= 0) sum[a] += flow;
      if (b >= 0) sum[b] -= flow;
      if (!derivatives) return;
      add(m, a, a, g);
      add(m, a, b, -g);
      add(m, b, a, -g);
      add(m, b, b, g);
    };

    // Linear elements
    for (const auto& r : circuit_.resistors()) two_terminal(e.i, e.di, r.a, r.b, 1.0 / r.value);
    for (const auto& c : circuit_.capacitors()) two_terminal(e.q, e.dq, c.a, c.b, c.value);
    for (const auto& [node, farads] : latencies_) {
      e.q[node] += farads * v[node];
      if (derivatives) add(e.dq, node, node, farads);
    }
    for (int n : free_) {
      e.i[n] += options_.gmin * v[n];
      if (derivatives) add(e.di, n, n, options_.gmin);
    }

    // Tables
    std::vector<double> volts, slopes;
    auto tables = [&](const std::vector<TableTerm>& terms, std::vector<double>& sum, Triplets& m) {
      for (const TableTerm& t : terms) {
        if (t.node < 0) continue;
        volts.resize(t.axes.size());
        for (size_t a = 0; a < t.axes.size(); ++a) volts[a] = at(t.axes[a]);
        sum[t.node] += t.sign * t.table->at(volts, derivatives ? &slopes : nullptr);
        if (derivatives)
          for (size_t a = 0; a < t.axes.size(); ++a)
            if (slopes[a] != 0.0) add(m, t.node, t.axes[a], t.sign * slopes[a]);
      }
    };
    tables(charges_, e.q, e.dq);
    tables(currents_, e.i, e.di);
  }

 private:
  static void mark(std::vector<char>& touched, std::initializer_list<int> nodes) {
    for (int n : nodes)
      if (n >= 0) touched[n] = 1;
  }

  const Circuit& circuit_;
  const SolverOptions& options_;
  int count_ = 0;
  std::vector<int> unknown_;
  std::vector<int> free_;
  std::vector<TableTerm> charges_;
  std::vector<TableTerm> currents_;
  std::vector<std::pair<int, double>> latencies_;
};

// ============================================================
// Newton iteration
// ============================================================

// Residual on the free nodes and its Jacobian at one vector of voltages
using Residual = std::function<void(const std::vector<double>&, Eigen::VectorXd&, Triplets&)>;

// Residual of one step over h from the state evaluated in `now`, evaluating
// into `next`: the change of each free node's charge over h plus theta of
// the new current and the rest of the old (theta 1: backward Euler)
Residual step_residual(const Equations& equations, const Evaluation& now, Evaluation& next, double h, double theta) {
  return [&equations, &now, &next, h, theta](const std::vector<double>& v, Eigen::VectorXd& f, Triplets& j) {
    equations.evaluate(v, true, next);
    for (int u = 0; u < equations.unknowns(); ++u) {
      int n = equations.free_node(u);
      f[u] = (next.q[n] - now.q[n]) / h + theta * next.i[n] + (1.0 - theta) * now.i[n];
    }
    j.clear();
    j.reserve(next.dq.size() + next.di.size());
    for (const auto& t : next.dq) j.emplace_back(t.row(), t.col(), t.value() / h);
    for (const auto& t : next.di) j.emplace_back(t.row(), t.col(), theta * t.value());
  };
}

struct NewtonResult {
  bool converged = false;
  bool singular = false;
  int iterations = 0;
  int worst = -1;  // free node with the largest last update
};

class LinearSolver {
 public:
  explicit LinearSolver(int size) : size_(size) {}
  bool sparse() const { return size_ >= kDenseLimit; }

  // Solves J x = b; false when the matrix is singular
  bool solve(const Triplets& triplets, const Eigen::VectorXd& b, Eigen::VectorXd& x) {
    if (!sparse()) {
      Eigen::MatrixXd dense = Eigen::MatrixXd::Zero(size_, size_);
      for (const auto& t : triplets) dense(t.row(), t.col()) += t.value();
      Eigen::PartialPivLU<Eigen::MatrixXd> lu(dense);
      x = lu.solve(b);
    } else {
      Eigen::SparseMatrix<double> sparse(size_, size_);
      sparse.setFromTriplets(triplets.begin(), triplets.end());
      sparse.makeCompressed();
      lu_.analyzePattern(sparse);
      lu_.factorize(sparse);
      if (lu_.info() != Eigen::Success) return false;
      x = lu_.solve(b);
    }
    return x.allFinite();
  }

 private:
  int size_;
  Eigen::SparseLU<Eigen::SparseMatrix<double>, Eigen::COLAMDOrdering<int>> lu_;
};

// Newton from the free nodes' values in `volts`. An update is scaled down to
// max_update on its largest node, because beyond a table's grid the slope is
// 0 and a whole update there runs off by volts per picoampere; it is then
// halved while it raises the residual, at most eight times.
NewtonResult newton(const Equations& equations, const Residual& residual, std::vector<double>& volts, int limit,
                    double tolerance, double max_update, LinearSolver& linear) {
  NewtonResult result;
  int size = equations.unknowns();
  if (size == 0) {
    result.converged = true;
    return result;
  }
  Eigen::VectorXd f(size), f_trial(size), update(size);
  Triplets jacobian, jacobian_trial;
  residual(volts, f, jacobian);
  std::vector<double> trial = volts;
  while (result.iterations < limit) {
    ++result.iterations;
    if (!linear.solve(jacobian, -f, update)) {
      result.singular = true;
      return result;
    }

    // Largest update
    double largest = 0.0;
    for (int u = 0; u < size; ++u)
      if (std::abs(update[u]) >= largest) {
        largest = std::abs(update[u]);
        result.worst = u;
      }

    // Damped step, at most max_update on any node
    double scale = largest > max_update ? max_update / largest : 1.0;
    for (int tries = 0;; ++tries) {
      trial = volts;
      for (int u = 0; u < size; ++u) trial[equations.free_node(u)] += scale * update[u];
      residual(trial, f_trial, jacobian_trial);
      if (f_trial.norm() <= f.norm() || tries == 8) break;
      scale *= 0.5;
    }
    volts.swap(trial);
    f.swap(f_trial);
    jacobian.swap(jacobian_trial);

    if (largest <= tolerance) {
      result.converged = true;
      return result;
    }
  }
  return result;
}

}  // namespace

// ============================================================
// Integration
// ============================================================

Waveforms simulate(const Circuit& circuit, const SolverOptions& options) {
  if (!(options.step > 0.0) || !std::isfinite(options.step))
    throw std::invalid_argument("solver step of " + format_number(options.step) + " s");
  if (!(options.stop >= options.step) || !std::isfinite(options.stop))
    throw std::invalid_argument("solver stop of " + format_number(options.stop) + " s with a step of " +
                                format_number(options.step) + " s");
  if (options.newton_limit < 1) throw std::invalid_argument("Newton limit below 1");
  if (options.halvings < 0) throw std::invalid_argument("negative count of halvings");

  Equations equations(circuit, options);
  const std::vector<std::string>& names = circuit.names();
  int count = equations.count();
  LinearSolver linear(equations.unknowns());
  Waveforms out;
  out.sparse = linear.sparse();
  double theta = options.method == Integration::trapezoidal ? 0.5 : 1.0;

  // Initial voltages, given or solved
  std::vector<double> volts(count, 0.0);
  equations.drive(volts, 0.0);
  if (!options.initial.empty()) {
    std::set<std::string> given;
    for (const auto& [name, value] : options.initial) {
      auto found = std::find(names.begin(), names.end(), name);
      if (found == names.end()) throw std::invalid_argument("initial voltage of unknown node " + name);
      int n = static_cast<int>(found - names.begin());
      if (equations.unknown(n) < 0) throw std::invalid_argument("initial voltage of driven node " + name);
      volts[n] = value;
      given.insert(name);
    }
    for (int u = 0; u < equations.unknowns(); ++u)
      if (!given.count(names[equations.free_node(u)]))
        throw std::invalid_argument("initial voltage of " + names[equations.free_node(u)] +
                                    " missing, where others are given");
  } else {
    Evaluation e;
    Residual dc = [&](const std::vector<double>& v, Eigen::VectorXd& f, Triplets& j) {
      equations.evaluate(v, true, e);
      for (int u = 0; u < equations.unknowns(); ++u) f[u] = e.i[equations.free_node(u)];
      j = e.di;
    };
    std::vector<double> start = volts;
    NewtonResult found = newton(equations, dc, volts, options.newton_limit, options.voltage_tolerance, options.max_update, linear);
    out.newton_iterations += found.iterations;

    // Pseudo-transient
    // Newton can leave a table's grid, where the edge value holds and the
    // slope is 0, and walk on there; the circuit's own charges lead the
    // nodes in from their start instead
    if (!found.converged) {
      std::vector<double> state = start;
      Evaluation before, after;
      equations.evaluate(state, false, before);
      double h = options.step;
      int halvings = 0;  // at most options.halvings over the whole search
      while (out.operating_steps < kOperatingSteps) {
        ++out.operating_steps;
        std::vector<double> trial = state;
        NewtonResult taken = newton(equations, step_residual(equations, before, after, h, 1.0), trial, options.newton_limit, options.voltage_tolerance,
                                    options.max_update, linear);
        out.newton_iterations += taken.iterations;
        if (!taken.converged) {
          if (++halvings > options.halvings) break;
          h /= 2;
          continue;
        }
        state.swap(trial);
        equations.evaluate(state, false, before);
        h *= 2;
        volts = state;
        found = newton(equations, dc, volts, options.newton_limit, options.voltage_tolerance, options.max_update, linear);
        out.newton_iterations += found.iterations;
        if (found.converged) break;
      }
    }
    if (found.singular) throw SolverError("operating point at t = 0 s: singular matrix");
    if (!found.converged)
      throw SolverError("operating point at t = 0 s: Newton missed its limit of " +
                        std::to_string(options.newton_limit) + " iterations on node " +
                        (found.worst >= 0 ? names[equations.free_node(found.worst)] : std::string("?")) +
                        ", from 0 V and after " + std::to_string(out.operating_steps) +
                        " pseudo-transient steps of the most " + std::to_string(kOperatingSteps));
  }

  // State at the last accepted time
  Evaluation now;
  equations.evaluate(volts, false, now);
  std::vector<double> source_charge(count, 0.0);
  auto record = [&](double time) {
    out.times.push_back(time);
    for (int n = 0; n < count; ++n) out.volts[names[n]].push_back(volts[n]);
  };
  record(0.0);

  // One step from `time` over `h`, halved when Newton misses its limit
  Evaluation next;
  std::function<void(double, double, int)> step = [&](double time, double h, int depth) {
    std::vector<double> trial = volts;
    equations.drive(trial, time + h);
    NewtonResult found = newton(equations, step_residual(equations, now, next, h, theta), trial, options.newton_limit, options.voltage_tolerance,
                                options.max_update, linear);
    out.newton_iterations += found.iterations;
    if (found.singular)
      throw SolverError("singular matrix at t = " + format_number(time + h) + " s");
    if (!found.converged) {
      if (depth >= options.halvings) {
        std::ostringstream message;
        message << "Newton missed its limit of " << options.newton_limit << " iterations at t = "
                << format_number(time + h) << " s on node "
                << (found.worst >= 0 ? names[equations.free_node(found.worst)] : std::string("?")) << " after "
                << depth << " halvings of the step";
        throw SolverError(message.str());
      }
      ++out.halved_steps;
      step(time, h / 2, depth + 1);
      step(time + h / 2, h / 2, depth + 1);
      return;
    }

    // Accept, with each source's charge by the same rule
    equations.evaluate(trial, false, next);
    for (const auto& [n, wave] : circuit.sources())
      source_charge[n] += (next.q[n] - now.q[n]) + h * (theta * next.i[n] + (1.0 - theta) * now.i[n]);
    volts.swap(trial);
    std::swap(now, next);
  };

  long steps = static_cast<long>(std::ceil(options.stop / options.step * (1.0 - 1e-12)));
  for (long k = 0; k < steps; ++k) {
    step(k * options.step, options.step, 0);
    record((k + 1) * options.step);
  }
  for (const auto& [n, wave] : circuit.sources()) out.source_charge[names[n]] = source_charge[n];
  return out;
}

}  // namespace cupring
