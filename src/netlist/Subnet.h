// ============================================================
// Subnet.h  Cell netlist with whole placements removed
// ============================================================
#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

#include "config/Model.h"
#include "netlist/Flatten.h"

namespace cupring {

// Placements to keep for one kind of deck, and the cell ports that deck
// drives by an ideal source
struct SubnetRequest {
  std::string netlist;              // the whole cell's netlist
  std::string cell;
  std::vector<std::string> keep;    // placement paths from the cell, `/` between levels, any case
  std::set<std::string> driven;     // cell ports as on the .subckt line
  Where where;                      // the CELL.inst line naming the placements
  std::set<std::string> forced;     // nets inside the cell that the deck forces, as JoiningNet::spice
};

// Net joining a removed placement to a kept part. It is held by a source
// at its level, unless it is a port of the cell, which the deck's own
// elements load and which is only checked.
struct JoiningNet {
  std::string name;                 // path of its placement and its local name, e.g. Xamux_q0/nga_amx_vpmp_h
  std::string spice;                // the same below the deck's instance, dot separated, lower case
  std::string local;                // its name in its own subcircuit
  int placement = 0;                // where it is local
  bool held = true;
  bool forced = false;              // the deck's own source drives it, so it is not held
  std::vector<std::string> behind;  // removed placements it touches
};

struct DroppedCapacitor {
  std::string path;                 // card path from the cell
  std::string net;                  // the end left with no device or source
  Yoctofarads value = 0;
};

struct SubnetPlan {
  std::string cell;
  std::string netlist;
  std::vector<std::string> keep;
  std::vector<std::string> removed;  // placement paths, in netlist order
  std::vector<JoiningNet> joining;
  std::vector<DroppedCapacitor> dropped;
  long transistors = 0;              // MOS cards kept
  long whole_transistors = 0;        // MOS cards of the whole cell
  std::shared_ptr<const FlatNetlist> flat;
  std::vector<char> status;          // per placement: k kept whole, p partly kept, r removed
};

// The placements to remove, the joining nets and the capacitors to drop.
// Throws InputError at the request's line for a keep path that names no
// placement, and for a kept net left with no DC path to ground, a held net
// or a driven port.
SubnetPlan plan_subnet(const SubnetRequest& request);

// Writes the sub-netlist: each partly kept subcircuit as a copy of its own,
// removed placements and dropped capacitors left as comments, and every held
// net driven by a source at its level in `levels` (volts by JoiningNet::name).
// The cell keeps its name. Throws InputError for a held net with no level.
void write_subnet(const SubnetPlan& plan, const std::map<std::string, double>& levels, const std::string& output);

}  // namespace cupring
