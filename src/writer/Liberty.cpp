// ============================================================
// Liberty.cpp  Per-cell Liberty library text
// ============================================================
#include "writer/Liberty.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <sstream>
#include <vector>

#include "util/Text.h"

namespace cupring {

namespace {

std::string list(const std::vector<double>& values, double unit) {
  std::string text;
  for (size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + format_number(values[i] / unit);
  return text;
}

bool is_body(const Port& port) { return port.name == "VPB" || port.name == "VNB"; }

bool is_rail(const Port& port) { return port.kind == PortClass::Supply || port.kind == PortClass::Ground; }

class Writer {
public:
  Writer(const KitHeader& kit, const OperatingCondition& corner, const Cell& cell, const CellResult& result)
      : kit_(kit), corner_(corner), cell_(cell), result_(result), where_{cell.inst_path, 0} {}

  std::string write(const std::string& generator_line) {
    check();
    std::string comment = generator_line;
    for (size_t at = comment.find("*/"); at != std::string::npos; at = comment.find("*/", at))
      comment.replace(at, 2, "* /");
    out_ << "/* " << comment << " */\n";
    out_ << "library (\"" << cell_.name << "__" << corner_.name << "\") {\n";
    header();
    templates();
    cell();
    out_ << "}\n";
    return out_.str();
  }

private:
  [[noreturn]] void fail(const std::string& message) const { throw InputError(where_, message); }

  void check_value(double value, const std::string& what) const {
    if (!std::isfinite(value)) fail(what + " is not finite");
  }

  void check_table(const NldmTable& table, const std::string& what) const {
    if (table.index_1.empty() || table.index_2.empty() || table.values.empty()) fail(what + ": table is empty");
    if (table.values.size() != table.index_1.size())
      fail(what + ": " + std::to_string(table.values.size()) + " rows for " + std::to_string(table.index_1.size()) +
           " input transitions");
    for (const std::vector<double>& row : table.values) {
      if (row.size() != table.index_2.size())
        fail(what + ": row of " + std::to_string(row.size()) + " values for " + std::to_string(table.index_2.size()) +
             " loads");
      for (double v : row) check_value(v, what + " value");
    }
    for (const std::vector<double>* index : {&table.index_1, &table.index_2}) {
      for (size_t i = 0; i < index->size(); ++i) {
        check_value((*index)[i], what + " index");
        if (i > 0 && !((*index)[i] > (*index)[i - 1])) fail(what + ": index is not strictly increasing");
      }
    }
  }

  void check() const {
    if (!(kit_.time_seconds > 0.0) || !(kit_.capacitance_farads > 0.0))
      throw InputError(kit_.path, 0, "kit header has no time or capacitance unit");
    if (!result_.cell.empty() && result_.cell != cell_.name)
      fail("result of cell " + result_.cell + " given for " + cell_.name);
    if (!result_.corner.empty() && result_.corner != corner_.name)
      fail("result of corner " + result_.corner + " given for " + corner_.name);
    check_value(result_.area, "area");
    for (const PinCapacitance& c : result_.capacitances) {
      check_value(c.rise, "capacitance of " + c.pin);
      check_value(c.fall, "capacitance of " + c.pin);
    }
    for (const NldmArc& arc : result_.arcs) {
      std::string name = "arc " + arc.related_pin + " -> " + arc.pin;
      const Port* to = cell_.port(arc.pin);
      const Port* from = cell_.port(arc.related_pin);
      if (!to || (to->kind != PortClass::Output && to->kind != PortClass::Inout))
        fail(name + ": " + arc.pin + " is not an output of " + cell_.name);
      if (!from || (from->kind != PortClass::Input && from->kind != PortClass::Inout))
        fail(name + ": " + arc.related_pin + " is not an input of " + cell_.name);
      const std::string& sense = arc.timing_sense;
      if (sense != "positive_unate" && sense != "negative_unate" && sense != "non_unate")
        fail(name + ": unknown timing sense " + sense);
      check_table(arc.cell_rise, name + " cell_rise");
      check_table(arc.cell_fall, name + " cell_fall");
      check_table(arc.rise_transition, name + " rise_transition");
      check_table(arc.fall_transition, name + " fall_transition");
    }
    for (const auto& [pin, rails] : result_.related) {
      const Port* port = cell_.port(pin);
      const Port* power = cell_.port(rails.power);
      const Port* ground = cell_.port(rails.ground);
      if (!port || is_rail(*port)) fail("related pins given for " + pin + ", which is no signal pin");
      if (!power || power->kind != PortClass::Supply) fail("related power pin " + rails.power + " of " + pin + " is no supply");
      if (!ground || ground->kind != PortClass::Ground)
        fail("related ground pin " + rails.ground + " of " + pin + " is no ground");
    }
    for (const Port& port : cell_.ports) {
      if (is_rail(port) && !corner_.rail(port.rail))
        throw InputError(port.where.file.empty() ? where_ : port.where,
                         "rail " + port.rail + " of port " + port.name + " is not in corner " + corner_.name);
      if (port.kind == PortClass::Input && !capacitance(port.name))
        fail("no capacitance for input pin " + port.name);
      if (port.kind == PortClass::Inout && cell_.three_states.count(port.name) && !capacitance(port.name))
        fail("no capacitance for three-state pin " + port.name);
    }
  }

  const PinCapacitance* capacitance(const std::string& pin) const {
    for (const PinCapacitance& c : result_.capacitances)
      if (c.pin == pin) return &c;
    return nullptr;
  }

  void header() {
    double temperature = corner_.has_temperature ? corner_.temperature : kit_.nom_temperature;
    double voltage = corner_.supplies.empty() ? kit_.nom_voltage : corner_.supplies.front().volts;
    out_ << "  delay_model : table_lookup;\n"
         << "  time_unit : \"" << kit_.time_unit << "\";\n"
         << "  voltage_unit : \"" << kit_.voltage_unit << "\";\n"
         << "  current_unit : \"" << kit_.current_unit << "\";\n"
         << "  leakage_power_unit : \"" << kit_.leakage_power_unit << "\";\n"
         << "  pulling_resistance_unit : \"" << kit_.pulling_resistance_unit << "\";\n"
         << "  capacitive_load_unit (" << format_number(kit_.capacitive_load_scale) << ", \"" << kit_.capacitive_load_name
         << "\");\n"
         << "  input_threshold_pct_rise : " << format_number(kit_.input_threshold_pct_rise) << ";\n"
         << "  input_threshold_pct_fall : " << format_number(kit_.input_threshold_pct_fall) << ";\n"
         << "  output_threshold_pct_rise : " << format_number(kit_.output_threshold_pct_rise) << ";\n"
         << "  output_threshold_pct_fall : " << format_number(kit_.output_threshold_pct_fall) << ";\n"
         << "  slew_lower_threshold_pct_rise : " << format_number(kit_.slew_lower_threshold_pct_rise) << ";\n"
         << "  slew_lower_threshold_pct_fall : " << format_number(kit_.slew_lower_threshold_pct_fall) << ";\n"
         << "  slew_upper_threshold_pct_rise : " << format_number(kit_.slew_upper_threshold_pct_rise) << ";\n"
         << "  slew_upper_threshold_pct_fall : " << format_number(kit_.slew_upper_threshold_pct_fall) << ";\n"
         << "  slew_derate_from_library : " << format_number(kit_.slew_derate_from_library) << ";\n"
         << "  nom_process : 1;\n"
         << "  nom_temperature : " << format_number(temperature) << ";\n"
         << "  nom_voltage : " << format_number(voltage) << ";\n"
         << "  operating_conditions (\"" << corner_.name << "\") {\n"
         << "    process : 1;\n"
         << "    temperature : " << format_number(temperature) << ";\n"
         << "    voltage : " << format_number(voltage) << ";\n"
         << "  }\n"
         << "  default_operating_conditions : \"" << corner_.name << "\";\n";
    for (const Port& port : cell_.ports)
      if (is_rail(port))
        out_ << "  voltage_map (\"" << port.name << "\", " << format_number(corner_.rail(port.rail)->volts) << ");\n";
  }

  std::string grid_key(const NldmTable& table) const {
    return list(table.index_1, kit_.time_seconds) + "|" + list(table.index_2, kit_.capacitance_farads);
  }

  void templates() {
    for (const NldmArc& arc : result_.arcs) {
      for (const NldmTable* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition}) {
        std::string key = grid_key(*table);
        if (templates_.count(key)) continue;
        std::string name = "tmpl_" + std::to_string(table->index_1.size()) + "x" +
                           std::to_string(table->index_2.size()) + "_" + std::to_string(templates_.size());
        templates_[key] = name;
        out_ << "  lu_table_template (\"" << name << "\") {\n"
             << "    variable_1 : input_net_transition;\n"
             << "    variable_2 : total_output_net_capacitance;\n"
             << "    index_1 (\"" << list(table->index_1, kit_.time_seconds) << "\");\n"
             << "    index_2 (\"" << list(table->index_2, kit_.capacitance_farads) << "\");\n"
             << "  }\n";
      }
    }
  }

  const Port* primary(PortClass kind) const {
    for (const Port& port : cell_.ports)
      if (port.kind == kind && !is_body(port)) return &port;
    return nullptr;
  }

  void cell() {
    const Port* power = primary(PortClass::Supply);
    const Port* ground = primary(PortClass::Ground);
    const Port* nwell = cell_.port("VPB");
    const Port* pwell = cell_.port("VNB");
    if (nwell && !is_rail(*nwell)) nwell = nullptr;
    if (pwell && !is_rail(*pwell)) pwell = nullptr;

    out_ << "  cell (\"" << cell_.name << "\") {\n"
         << "    area : " << format_number(result_.area) << ";\n";
    for (const Port& port : cell_.ports) {
      if (!is_rail(port)) continue;
      out_ << "    pg_pin (\"" << port.name << "\") {\n"
           << "      voltage_name : \"" << port.name << "\";\n";
      if (is_body(port)) {
        out_ << "      pg_type : " << (port.name == "VPB" ? "nwell" : "pwell") << ";\n"
             << "      physical_connection : device_layer;\n";
      } else {
        bool supply = port.kind == PortClass::Supply;
        const Port* bias = supply ? nwell : pwell;
        out_ << "      pg_type : " << (supply ? "primary_power" : "primary_ground") << ";\n";
        if (bias) out_ << "      related_bias_pin : \"" << bias->name << "\";\n";
      }
      out_ << "    }\n";
    }
    for (const Port& port : cell_.ports) {
      if (is_rail(port)) continue;
      out_ << "    pin (\"" << port.name << "\") {\n"
           << "      direction : " << direction(port) << ";\n";
      const PinCapacitance* c = capacitance(port.name);
      if (c)
        out_ << "      capacitance : " << format_number(written_capacitance(*c) / kit_.capacitance_farads) << ";\n"
             << "      rise_capacitance : " << format_number(c->rise / kit_.capacitance_farads) << ";\n"
             << "      fall_capacitance : " << format_number(c->fall / kit_.capacitance_farads) << ";\n";
      auto function = cell_.functions.find(port.name);
      if (function != cell_.functions.end()) out_ << "      function : \"" << function->second << "\";\n";
      auto enable = cell_.three_states.find(port.name);
      if (enable != cell_.three_states.end()) out_ << "      three_state : \"" << enable->second << "\";\n";
      output_limits(port.name);
      const Port* pin_power = nullptr;
      const Port* pin_ground = nullptr;
      auto derived = result_.related.find(port.name);
      if (derived != result_.related.end()) {
        pin_power = cell_.port(derived->second.power);
        pin_ground = cell_.port(derived->second.ground);
      } else if (!port.named_related.power.empty()) {
        pin_power = cell_.port(port.named_related.power);
        pin_ground = cell_.port(port.named_related.ground);
      } else {
        pin_power = related(PortClass::Supply, port.power_rail, power);
        pin_ground = related(PortClass::Ground, port.ground_rail, ground);
      }
      if (pin_power) out_ << "      related_power_pin : \"" << pin_power->name << "\";\n";
      if (pin_ground) out_ << "      related_ground_pin : \"" << pin_ground->name << "\";\n";
      for (const NldmArc& arc : result_.arcs)
        if (arc.pin == port.name) timing(arc);
      out_ << "    }\n";
    }
    out_ << "  }\n";
  }

  // Liberty direction: signal pins by their class, mode pins and open pins by *.PININFO
  static const char* direction(const Port& port) {
    switch (port.kind) {
      case PortClass::Input: return "input";
      case PortClass::Output: return "output";
      case PortClass::Inout: return "inout";
      default: break;
    }
    if (port.pininfo == 'O') return "output";
    if (port.pininfo == 'B') return "inout";
    if (port.pininfo == 'I') return "input";
    return port.kind == PortClass::Open ? "output" : "input";
  }

  // First rail port on the pin's own rail, else the cell's primary one
  const Port* related(PortClass kind, const std::string& rail, const Port* fallback) const {
    for (const Port& port : cell_.ports)
      if (port.kind == kind && !is_body(port) && !rail.empty() && port.rail == rail) return &port;
    return fallback;
  }

  void output_limits(const std::string& pin) {
    const double none = -std::numeric_limits<double>::infinity();
    double max_load = none;
    double max_slew = none;
    for (const NldmArc& arc : result_.arcs) {
      if (arc.pin != pin) continue;
      for (const NldmTable* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition})
        for (double load : table->index_2) max_load = std::max(max_load, load);
      for (const NldmTable* table : {&arc.rise_transition, &arc.fall_transition})
        for (const std::vector<double>& row : table->values)
          for (double slew : row) max_slew = std::max(max_slew, slew);
    }
    if (max_load == none) return;
    out_ << "      max_capacitance : " << format_number(max_load / kit_.capacitance_farads) << ";\n"
         << "      max_transition : " << format_number(max_slew / kit_.time_seconds) << ";\n";
  }

  void timing(const NldmArc& arc) {
    out_ << "      timing () {\n"
         << "        related_pin : \"" << arc.related_pin << "\";\n"
         << "        timing_sense : " << arc.timing_sense << ";\n"
         << "        timing_type : combinational;\n";
    if (!arc.when.empty()) out_ << "        when : \"" << arc.when << "\";\n";
    if (!arc.sdf_cond.empty()) out_ << "        sdf_cond : \"" << arc.sdf_cond << "\";\n";
    table("cell_rise", arc.cell_rise);
    table("cell_fall", arc.cell_fall);
    table("rise_transition", arc.rise_transition);
    table("fall_transition", arc.fall_transition);
    out_ << "      }\n";
  }

  void table(const char* name, const NldmTable& t) {
    const std::string indent = "          ";
    out_ << "        " << name << " (\"" << templates_.at(grid_key(t)) << "\") {\n"
         << indent << "index_1 (\"" << list(t.index_1, kit_.time_seconds) << "\");\n"
         << indent << "index_2 (\"" << list(t.index_2, kit_.capacitance_farads) << "\");\n"
         << indent << "values (";
    for (size_t i = 0; i < t.values.size(); ++i) {
      if (i) out_ << ", \\\n" << indent << "        ";
      out_ << "\"" << list(t.values[i], kit_.time_seconds) << "\"";
    }
    out_ << ");\n"
         << "        }\n";
  }

  const KitHeader& kit_;
  const OperatingCondition& corner_;
  const Cell& cell_;
  const CellResult& result_;
  Where where_;
  std::ostringstream out_;
  std::map<std::string, std::string> templates_;
};

}  // namespace

double written_capacitance(const PinCapacitance& capacitance) { return (capacitance.rise + capacitance.fall) / 2.0; }

std::string write_liberty(const KitHeader& kit, const OperatingCondition& corner, const Cell& cell,
                          const CellResult& result, const std::string& generator_line) {
  return Writer(kit, corner, cell, result).write(generator_line);
}

}  // namespace cupring
