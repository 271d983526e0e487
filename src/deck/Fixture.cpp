// ============================================================
// Fixture.cpp  Rails, ties and nodes around a cell in a deck
// ============================================================
#include "deck/Fixture.h"

#include "util/Text.h"

namespace cupring {

std::string node_of(const std::string& port) {
  std::string node = port;
  for (char& c : node)
    if (c == '[' || c == ']' || c == '<' || c == '>') c = '_';
  return node;
}

double rail_volts(const OperatingCondition& condition, const std::string& rail) {
  const Rail* found = condition.rail(rail);
  if (!found) throw InputError(condition.where, "no rail " + rail + " in " + condition.name);
  return found->volts;
}

Fixture fixture_of(const Cell& cell, const OperatingCondition& condition, const std::vector<PinTie>& held) {
  Fixture fixture;
  auto source = [&](const std::string& node, const std::string& rail) {
    fixture.sources.push_back({{"line", "v" + node + " " + node + " 0 " + format_number(rail_volts(condition, rail))}});
  };

  // Resistor ties share one source per rail.
  std::vector<std::string> rail_nodes;
  for (const auto& port : cell.ports) {
    std::string node = node_of(port.name);
    if (port.kind == PortClass::Supply || port.kind == PortClass::Ground) {
      source(node, port.rail);
    } else if (port.kind == PortClass::Tie && port.tie_resistance == 0.0) {
      source(node, port.rail);
    } else if (port.kind == PortClass::Tie) {
      std::string rail_node = "rail_" + port.rail;
      bool seen = false;
      for (const auto& name : rail_nodes) seen = seen || name == rail_node;
      if (!seen) {
        rail_nodes.push_back(rail_node);
        source(rail_node, port.rail);
      }
      fixture.sources.push_back(
          {{"line", "r" + node + " " + node + " " + rail_node + " " + format_number(port.tie_resistance)}});
    }
  }
  for (const auto& tie : held) source(node_of(tie.pin), tie.rail);

  for (const auto& name : cell.subckt_ports) fixture.nodes += (fixture.nodes.empty() ? "" : " ") + node_of(name);
  return fixture;
}

void circuit_fields(Fields& fields, const Cell& cell, const OperatingCondition& condition) {
  fields["model_lib"] = condition.lib_path;
  fields["model_section"] = condition.lib_section;
  fields["netlist"] = cell.netlist_path;
  fields["temperature"] = format_number(condition.temperature);
}

}  // namespace cupring
