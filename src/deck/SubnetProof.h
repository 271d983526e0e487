// ============================================================
// SubnetProof.h  Sub-netlist against the whole cell
// ============================================================
#pragma once

#include <set>
#include <string>
#include <vector>

#include "deck/NldmDeck.h"
#include "netlist/Subnet.h"

namespace cupring {

// Limits of the specification
constexpr double kHeldExcursion = 1e-3;  // volts a joining net may move in the whole cell
constexpr double kProofShare = 0.002;    // delays and slews, sub-netlist against the whole cell

// Ports an arc's decks drive by an ideal source: rails, tied pins, the
// arc's input and the inputs it holds
std::set<std::string> driven_ports(const Cell& cell, const Arc& arc);

// One probe a joining net, for the whole cell's proof deck
std::vector<Probe> probes_of(const SubnetPlan& plan);

// Level and extremes of a joining net in the whole cell's transient
struct Excursion {
  std::string net;
  double level = 0.0;
  double low = 0.0;
  double high = 0.0;
  std::vector<std::string> behind;
  double size() const;
};

// Excursions of every joining net from the proof deck's probe measures.
// Throws RunError naming the deck for a missing or unreadable measure.
std::vector<Excursion> excursions_of(const SubnetPlan& plan, const RunResult& run, const std::string& deck);

// The largest excursion; throws std::invalid_argument on an empty list.
const Excursion& largest_excursion(const std::vector<Excursion>& list);

// Throws RunError naming the deck, and the net, excursion and placements
// behind the largest excursion over `limit`.
void check_excursions(const std::vector<Excursion>& list, const std::string& deck, double limit = kHeldExcursion);

// Delay and slew of the sub-netlist against the whole cell at one point
struct ProofFigure {
  std::string table;
  double whole = 0.0;
  double sub = 0.0;
  double share() const;  // (sub - whole) / whole
};

std::vector<ProofFigure> proof_figures(const NldmPointResult& whole, const NldmPointResult& sub);

// The figure furthest from the whole cell; throws std::invalid_argument on an empty list.
const ProofFigure& worst_proof(const std::vector<ProofFigure>& figures);

// Throws RunError naming the deck and the worst figure when it misses `limit`.
void check_proof(const std::vector<ProofFigure>& figures, const std::string& deck, double limit = kProofShare);

}  // namespace cupring
