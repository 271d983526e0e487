// ============================================================
// Domains.h  Related power and ground pins from the netlist
// ============================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "config/Model.h"

namespace cupring {

// A pin whose devices do not lead to exactly one supply and one ground.
class DomainError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

// One SPICE card, `+` lines joined; `key = value` is one word `key=value`
struct SpiceCard {
  int line = 0;
  std::vector<std::string> words;
};

struct SpiceSubckt {
  std::string name;
  int line = 0;
  std::vector<std::string> ports;
  std::vector<SpiceCard> cards;
};

struct Netlist {
  std::string path;
  std::map<std::string, SpiceSubckt> subckts;  // lower-case name -> subcircuit
};

// Every subcircuit of a SPICE file. Throws InputError when the file cannot
// be read or a .subckt is unnamed, nested, repeated or not closed.
Netlist read_netlist(const std::string& path);

enum class PinSide { Input, Output };  // inout counts as Output

struct PinDomain {
  std::string pin;
  std::string power;
  std::string ground;
  size_t devices = 0;  // transistors the pin drives (Input) or is driven by (Output)
  std::vector<std::string> other_powers;   // further domains reached, when one was named
  std::vector<std::string> other_grounds;
  std::string unchecked;  // why a named domain could not be derived, for the report
};

// Supply and ground port of `top` reached from the transistors on `pin`:
// their gates for an input, their drains and sources for an output, the pin
// net reaching through resistors in both cases. The channel is followed
// through pfets to a supply port and through nfets to a ground port, never
// through a gate. Off clamps are skipped everywhere: an nfet whose gate is on
// a ground port and a pfet whose gate is on the supply port of its own source,
// directly or through resistors.
// Throws InputError for a missing top or a garbled card under it, and
// DomainError when no transistor is found or a side reaches no port or more
// than one. A pin whose devices reach several domains may have one `named`
// in its cell description, which must be among those reached; the rest are
// listed in the result.
PinDomain derive_domain(const Netlist& netlist, const std::string& top, const std::string& pin, PinSide side,
                        const std::vector<std::string>& supply_ports, const std::vector<std::string>& ground_ports,
                        const RelatedPins& named = {});

// Domains of every port of a cell that is no rail, read from its netlist.
// An open pin or a pin tied through a resistor carries no arc, so where the
// netlist cannot settle its domain the one its description names is taken,
// with the reason in `unchecked`; any other failure throws.
std::map<std::string, PinDomain> cell_domains(const Cell& cell);

}  // namespace cupring
