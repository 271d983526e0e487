// ============================================================
// KitCompare.cpp  Own NLDM tables against the kit's tables
// ============================================================
#include "report/KitCompare.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "spice/Table.h"

namespace cupring {

namespace {

// Past either end of an index by more than rounding: the kit's 0.0100000 ns
// read as seconds differs from the own 0.01e-9 in the last bit.
bool beyond(double x, const std::vector<double>& index) {
  double slack = 1e-9 * std::max(std::fabs(index.front()), std::fabs(index.back()));
  return x < index.front() - slack || x > index.back() + slack;
}

}  // namespace

KitComparison compare_with_kit(const NldmArc& own, const NldmArc& kit, const std::string& convention,
                               double kit_pin_capacitance, double own_pin_capacitance) {
  if (convention != "index" && convention != "physical")
    throw std::invalid_argument("unknown convention " + convention + " (index or physical)");
  double shift = convention == "physical" ? kit_pin_capacitance : own_pin_capacitance;
  const struct {
    const char* name;
    const NldmTable& own;
    const NldmTable& kit;
  } tables[] = {{"cell_rise", own.cell_rise, kit.cell_rise},
                {"cell_fall", own.cell_fall, kit.cell_fall},
                {"rise_transition", own.rise_transition, kit.rise_transition},
                {"fall_transition", own.fall_transition, kit.fall_transition}};

  KitComparison out;
  out.convention = convention;
  std::vector<double> errors;
  for (const auto& t : tables) {
    if (t.own.index_1.empty() || t.own.index_2.empty() || t.own.values.empty())
      throw std::invalid_argument(std::string("own ") + t.name + " table is empty");
    if (t.kit.index_1.empty() || t.kit.index_2.empty() || t.kit.values.empty())
      throw std::invalid_argument(std::string("kit ") + t.name + " table is empty");
    if (t.own.values.size() != t.own.index_1.size())
      throw std::invalid_argument(std::string("own ") + t.name + " rows do not match index_1");
    for (size_t i = 0; i < t.own.index_1.size(); ++i) {
      if (t.own.values[i].size() != t.own.index_2.size())
        throw std::invalid_argument(std::string("own ") + t.name + " row does not match index_2");
      for (size_t j = 0; j < t.own.index_2.size(); ++j) {
        KitEntry e;
        e.table = t.name;
        e.slew = t.own.index_1[i];
        e.load = t.own.index_2[j];
        e.kit_load = e.load + shift;
        e.own = t.own.values[i][j];
        e.kit = table_lookup(t.kit, e.slew, e.kit_load, TableEdge::Extend);
        e.outside = beyond(e.slew, t.kit.index_1) || beyond(e.kit_load, t.kit.index_2);
        if (e.kit == 0.0)
          throw std::invalid_argument(std::string("kit ") + t.name + " is zero at a compared point");
        e.error_percent = 100.0 * (e.own - e.kit) / e.kit;
        errors.push_back(e.error_percent);
        out.entries.push_back(e);
      }
    }
  }
  out.median_abs_percent = median_abs(errors);
  return out;
}

KitJudgement judge_with_kit(const NldmArc& own, const NldmArc& kit, double kit_pin_capacitance,
                            double own_pin_capacitance, double bound_percent) {
  KitJudgement out;
  out.met = true;
  for (const char* convention : {"index", "physical"}) {
    out.comparisons.push_back(compare_with_kit(own, kit, convention, kit_pin_capacitance, own_pin_capacitance));
    out.met = out.met && out.comparisons.back().median_abs_percent <= bound_percent;
  }
  return out;
}

double median_abs(std::vector<double> values) {
  if (values.empty()) throw std::invalid_argument("median of no values");
  for (double& v : values) v = std::fabs(v);
  std::sort(values.begin(), values.end());
  size_t n = values.size();
  return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

}  // namespace cupring
