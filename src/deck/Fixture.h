// ============================================================
// Fixture.h  Rails, ties and nodes around a cell in a deck
// ============================================================
#pragma once

#include <string>
#include <vector>

#include "config/Model.h"
#include "deck/Template.h"

namespace cupring {

// SPICE node of a port: brackets of bus bits become underscores.
std::string node_of(const std::string& port);

// Volts of a rail at an operating condition; throws naming the condition.
double rail_volts(const OperatingCondition& condition, const std::string& rail);

// Source and resistor lines for every supply, ground and tied mode pin, and
// for the signal inputs `held` at a rail; the nodes of the .subckt line in
// order. Signal pins neither driven nor held are left on nodes of their own.
struct Fixture {
  std::vector<Fields> sources;  // each with a `line` field
  std::string nodes;
};

Fixture fixture_of(const Cell& cell, const OperatingCondition& condition, const std::vector<PinTie>& held);

// Model library, netlist and temperature fields that every deck opens with.
void circuit_fields(Fields& fields, const Cell& cell, const OperatingCondition& condition);

}  // namespace cupring
