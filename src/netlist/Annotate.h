// ============================================================
// Annotate.h  Prepared netlist back-annotated from its extraction
// ============================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "netlist/Reduce.h"

namespace cupring {

struct AnnotatedNetlist {
  std::string path;    // written netlist
  std::string report;  // text report beside it

  // Extracted nets mapped to schematic nets
  long extracted_nets = 0;
  long by_name = 0;
  long by_case = 0;
  long by_propagation = 0;  // every matching element gives the one net
  long by_elimination = 0;  // the one net left by all elements of the net together
  long chosen = 0;          // picked among interchangeable nets
  long shared = 0;          // schematic nets reached from several extracted nets with no zero-length link
  long ties = 0;            // resistors from a floating piece to node 0, ignored

  // Capacitance, exact
  long folded = 0;  // capacitor-only pieces
  Yoctofarads folded_total = 0;
  long not_placed = 0;  // schematic nets missing from the prepared netlist
  Yoctofarads not_placed_total = 0;
  Yoctofarads extracted_total = 0;  // over C cards, value times non-ground ends
  Yoctofarads annotated_total = 0;  // read back from the written netlist, every placement
  long capacitors = 0;              // Cann cards written
  std::map<std::string, Yoctofarads> top_nets;  // by net name of the top cell

  std::vector<std::string> copies;  // subcircuits written once per distinct annotation

  // Junction geometry
  long mos_groups = 0;
  long mos_devices = 0;  // prepared devices given ad, as, pd and ps
};

// One line of what the annotation wrote, for a flow's log
std::string annotation_summary(const AnnotatedNetlist& annotated);

// Throws unless `annotated` equals `extracted` less `folded` less `not_placed`.
void check_conservation(Yoctofarads extracted, Yoctofarads folded, Yoctofarads not_placed, Yoctofarads annotated);

// Writes `output` as the prepared netlist with each schematic net's extracted
// capacitance lumped to ground at the level of the net, and ad, as, pd, ps of
// every MOS device from the layout. A subcircuit whose placements are
// annotated differently is written once per distinct annotation. The report
// goes beside `output` with .report.txt in place of .spice. Throws InputError
// naming the file and line of unreadable input, of an extracted net that
// touches a device or resistor and cannot be mapped, and of a group of MOS
// devices found on one side only.
AnnotatedNetlist annotate_netlist(const std::string& extracted, const std::string& schematic,
                                  const std::string& prepared, const std::string& cell, const std::string& output);

}  // namespace cupring
