// ============================================================
// SubnetProof.cpp  Sub-netlist against the whole cell
// ============================================================
#include "deck/SubnetProof.h"

#include <cmath>
#include <sstream>
#include <stdexcept>

#include "deck/Fixture.h"
#include "util/Text.h"

namespace cupring {

std::set<std::string> driven_ports(const Cell& cell, const Arc& arc) {
  std::set<std::string> driven = {arc.from};
  for (const auto& port : cell.ports)
    if (port.kind == PortClass::Supply || port.kind == PortClass::Ground ||
        (port.kind == PortClass::Tie && port.tie_resistance == 0.0))
      driven.insert(port.name);
  for (const auto& tie : arc.ties) driven.insert(tie.pin);
  return driven;
}

std::vector<Probe> probes_of(const SubnetPlan& plan) {
  std::vector<Probe> probes;
  for (size_t i = 0; i < plan.joining.size(); ++i) {
    const JoiningNet& net = plan.joining[i];
    probes.push_back({"probe" + std::to_string(i + 1), net.held ? "xdut." + net.spice : node_of(net.local)});
  }
  return probes;
}

double Excursion::size() const { return std::max(high - level, level - low); }

std::vector<Excursion> excursions_of(const SubnetPlan& plan, const RunResult& run, const std::string& deck) {
  auto probes = probes_of(plan);
  std::vector<Excursion> list;
  for (size_t i = 0; i < plan.joining.size(); ++i) {
    auto measure = [&](const std::string& kind) {
      std::string name = kind + "_" + probes[i].name;
      auto found = run.values.find(name);
      if (found == run.values.end() || !std::isfinite(found->second))
        throw RunError(deck + ": no " + name + " for the joining net " + plan.joining[i].name + " in run " + run.folder);
      return found->second;
    };
    Excursion excursion;
    excursion.net = plan.joining[i].name;
    excursion.level = measure("level");
    excursion.low = measure("low");
    excursion.high = measure("high");
    excursion.behind = plan.joining[i].behind;
    if (excursion.low > excursion.level || excursion.high < excursion.level)
      throw RunError(deck + ": the joining net " + excursion.net + " has its level outside its extremes");
    list.push_back(excursion);
  }
  return list;
}

const Excursion& largest_excursion(const std::vector<Excursion>& list) {
  if (list.empty()) throw std::invalid_argument("no excursions");
  const Excursion* largest = &list.front();
  for (const auto& excursion : list)
    if (excursion.size() > largest->size()) largest = &excursion;
  return *largest;
}

void check_excursions(const std::vector<Excursion>& list, const std::string& deck, double limit) {
  if (list.empty()) return;
  const Excursion& largest = largest_excursion(list);
  if (largest.size() <= limit) return;
  size_t over = 0;
  for (const auto& excursion : list) over += excursion.size() > limit ? 1 : 0;
  std::ostringstream message;
  message << deck << ": the joining net " << largest.net << " moves " << format_number(largest.size() * 1e3)
          << " mV from its level of " << format_number(largest.level) << " V in the whole cell, over the "
          << format_number(limit * 1e3) << " mV allowed, so the placement behind it must be kept: ";
  for (size_t i = 0; i < largest.behind.size(); ++i) message << (i ? ", " : "") << largest.behind[i];
  if (over > 1) message << " (" << over - 1 << " more joining nets over the limit)";
  throw RunError(message.str());
}

double ProofFigure::share() const { return (sub - whole) / whole; }

std::vector<ProofFigure> proof_figures(const NldmPointResult& whole, const NldmPointResult& sub) {
  return {{"cell_rise", whole.cell_rise, sub.cell_rise},
          {"cell_fall", whole.cell_fall, sub.cell_fall},
          {"rise_transition", whole.rise_transition, sub.rise_transition},
          {"fall_transition", whole.fall_transition, sub.fall_transition}};
}

const ProofFigure& worst_proof(const std::vector<ProofFigure>& figures) {
  if (figures.empty()) throw std::invalid_argument("no proof figures");
  const ProofFigure* worst = &figures.front();
  for (const auto& figure : figures)
    if (std::fabs(figure.share()) > std::fabs(worst->share())) worst = &figure;
  return *worst;
}

void check_proof(const std::vector<ProofFigure>& figures, const std::string& deck, double limit) {
  for (const auto& figure : figures)
    if (!(figure.whole > 0) || !std::isfinite(figure.sub))
      throw RunError(deck + ": " + figure.table + " of the proof is no positive figure");
  const ProofFigure& worst = worst_proof(figures);
  if (std::fabs(worst.share()) <= limit) return;
  std::ostringstream message;
  message << deck << ": " << worst.table << " on the sub-netlist is " << format_number(worst.sub * 1e12)
          << " ps against " << format_number(worst.whole * 1e12) << " ps on the whole cell ("
          << format_number(100.0 * worst.share()) << " %), beyond the " << format_number(100.0 * limit)
          << " % allowed";
  throw RunError(message.str());
}

}  // namespace cupring
