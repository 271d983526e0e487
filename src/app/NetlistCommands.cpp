// ============================================================
// NetlistCommands.cpp  Tcl commands of the extracted-pad flow
// ============================================================
#include "app/NetlistCommands.h"

#include <iostream>
#include <map>
#include <stdexcept>
#include <string>

#include "app/TclCommand.h"
#include "netlist/Annotate.h"
#include "netlist/Prepare.h"
#include "netlist/Reduce.h"
#include "netlist/Schematic.h"
#include "util/Text.h"

namespace cupring {

namespace {

using Options = std::map<std::string, std::string>;

Options parse_options(int objc, Tcl_Obj* const objv[], const std::string& usage) {
  Options options;
  if (objc % 2 == 0) throw std::runtime_error("usage: " + usage);
  for (int i = 1; i < objc; i += 2) {
    std::string word = Tcl_GetString(objv[i]);
    if (word.size() < 2 || word[0] != '-') throw std::runtime_error("usage: " + usage);
    options[word.substr(1)] = Tcl_GetString(objv[i + 1]);
  }
  return options;
}

std::string need(const Options& options, const std::string& name, const std::string& usage) {
  auto found = options.find(name);
  if (found == options.end()) throw std::runtime_error("missing -" + name + "; usage: " + usage);
  return found->second;
}

// Result as a Tcl dict of the figures written
void set_result(Tcl_Interp* interp, const std::map<std::string, std::string>& figures) {
  Tcl_Obj* dict = Tcl_NewDictObj();
  for (const auto& [key, value] : figures)
    Tcl_DictObjPut(interp, dict, Tcl_NewStringObj(key.c_str(), -1), Tcl_NewStringObj(value.c_str(), -1));
  Tcl_SetObjResult(interp, dict);
}

// ------------------------------------------------------------
// Commands
// ------------------------------------------------------------
void write_schematic_command(Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  const std::string usage = "write_schematic -kit PATH -cell NAME -differences PATH -output PATH";
  Options options = parse_options(objc, objv, usage);
  WrittenSchematic written = write_schematic(need(options, "kit", usage), need(options, "cell", usage),
                                             need(options, "differences", usage), need(options, "output", usage));
  size_t cards = 0;
  for (const auto& row : written.differences) cards += row.cards.size();
  std::cout << "wrote " << written.path << ": " << written.differences.size() << " differences on " << cards
            << " cards, " << written.copies.size() << " subcircuits copied\n";
  set_result(interp, {{"differences", std::to_string(written.differences.size())},
                      {"cards", std::to_string(cards)},
                      {"copies", std::to_string(written.copies.size())}});
}

void reduce_capacitors_command(Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  const std::string usage = "reduce_capacitors -input PATH -output PATH";
  Options options = parse_options(objc, objv, usage);
  ReducedNetlist reduced = reduce_capacitors(need(options, "input", usage), need(options, "output", usage));
  std::cout << "wrote " << reduced.path << ": capacitors " << reduced.before << " -> " << reduced.after << " ("
            << reduced.zero << " zero capacitors dropped, " << reduced.merged << " merged), total "
            << capacitance_text(reduced.total_before) << " before and " << capacitance_text(reduced.total_after)
            << " after\n";
  set_result(interp, {{"before", std::to_string(reduced.before)},
                      {"after", std::to_string(reduced.after)},
                      {"zero", std::to_string(reduced.zero)},
                      {"merged", std::to_string(reduced.merged)},
                      {"total_before", capacitance_text(reduced.total_before)},
                      {"total_after", capacitance_text(reduced.total_after)}});
}

void prepare_extracted_command(Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  const std::string usage = "prepare_extracted -netlist PATH -cell NAME -model_file PATH -models {NAME ...} -output PATH";
  Options options = parse_options(objc, objv, usage);
  PreparedNetlist prepared =
      prepare_netlist(need(options, "netlist", usage), need(options, "cell", usage), need(options, "model_file", usage),
                      split_words(need(options, "models", usage)), need(options, "output", usage));
  std::cout << "wrote " << prepared.path << ": " << prepared.edits.size() << " instances re-pointed\n";
  for (const auto& edit : prepared.edits)
    std::cout << "  " << edit.instance << " " << edit.model << " w=" << format_number(edit.w)
              << " l=" << format_number(edit.l) << " -> " << edit.new_model << "\n";
  set_result(interp, {{"repointed", std::to_string(prepared.edits.size())}});
}

void annotate_netlist_command(Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  const std::string usage =
      "annotate_netlist -extracted PATH -schematic PATH -prepared PATH -cell NAME -output PATH";
  Options options = parse_options(objc, objv, usage);
  AnnotatedNetlist annotated =
      annotate_netlist(need(options, "extracted", usage), need(options, "schematic", usage),
                       need(options, "prepared", usage), need(options, "cell", usage), need(options, "output", usage));
  std::cout << annotation_summary(annotated) << "\nwrote " << annotated.report << "\n";
  std::string top_nets;
  for (const auto& [net, value] : annotated.top_nets)
    top_nets += (top_nets.empty() ? "" : " ") + net + " " + capacitance_text(value);
  set_result(interp, {{"by_name", std::to_string(annotated.by_name)},
                      {"by_case", std::to_string(annotated.by_case)},
                      {"by_propagation", std::to_string(annotated.by_propagation)},
                      {"by_elimination", std::to_string(annotated.by_elimination)},
                      {"chosen", std::to_string(annotated.chosen)},
                      {"folded", std::to_string(annotated.folded)},
                      {"folded_total", capacitance_text(annotated.folded_total)},
                      {"not_placed", std::to_string(annotated.not_placed)},
                      {"not_placed_total", capacitance_text(annotated.not_placed_total)},
                      {"extracted_total", capacitance_text(annotated.extracted_total)},
                      {"annotated_total", capacitance_text(annotated.annotated_total)},
                      {"copies", std::to_string(annotated.copies.size())},
                      {"mos_groups", std::to_string(annotated.mos_groups)},
                      {"mos_devices", std::to_string(annotated.mos_devices)},
                      {"top_nets", top_nets}});
}

}  // namespace

void register_netlist_commands(Tcl_Interp* interp) {
  for (auto [name, command] : {std::pair<const char*, TclBody>{"write_schematic", write_schematic_command},
                               {"reduce_capacitors", reduce_capacitors_command},
                               {"prepare_extracted", prepare_extracted_command},
                               {"annotate_netlist", annotate_netlist_command}})
    register_tcl_command(interp, name, command);
}

}  // namespace cupring
