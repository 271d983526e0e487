// ============================================================
// Config.h  configure.tcl and CELL.inst commands
// ============================================================
#pragma once

#include <tcl.h>

#include <map>
#include <string>
#include <vector>

#include "config/Model.h"

namespace cupring {

// A pin type as written, before inheritance
struct PinTypeBody {
  std::string name;
  std::string parent;
  std::map<std::string, std::string> values;
  std::map<std::string, Where> set_at;
  Where where;
};

class Config {
public:
  // Registers the configuration commands in an interpreter.
  void register_commands(Tcl_Interp* interp);

  // Sources configure.tcl and checks every pin type.
  void read_configuration(Tcl_Interp* interp, const std::string& path);

  // Sources CELL.inst and classifies every port of the kit netlist.
  const Cell& read_cell(Tcl_Interp* interp, const std::string& cell_name,
                        const std::string& inst_path);

  // Reads a cell list, one cell name a line, # for comments.
  static std::vector<std::string> read_cell_list(const std::string& path);

  // A pin type after inheritance. Its grids are those of `condition`, where a
  // grid parameter written with that condition, as in
  // `set explicit_points_load(ss) {...}`, wins over the plain one of the same
  // pin type; "" takes the plain grids.
  PinType pin_type(const std::string& name, const std::string& condition = "") const;
  const DriverCell& driver(const std::string& name) const;
  const OperatingCondition& condition(const std::string& name) const;
  const Cell& cell(const std::string& name) const;
  const std::vector<std::string>& condition_names() const { return condition_order_; }

  // Global options of set_config_opt, with their defaults
  const std::vector<std::string>& active_pvts() const { return active_pvts_; }  // every condition if unset
  size_t run_list_maxsize() const { return run_list_maxsize_; }                 // 0 leaves it open
  const std::string& simulator_cmd() const { return simulator_cmd_; }

  // PIN RAIL pairs of a -tie option, each rail in every operating condition.
  std::vector<PinTie> parse_ties(const Where& at, const std::string& text) const;

  // Pin types of a cell must use the kit header's thresholds exactly.
  void check_thresholds(const Cell& cell, const KitHeader& header) const;

  // Command bodies (public for the Tcl glue)
  void create_operating_condition(const Where& at, const std::vector<std::string>& args);
  void set_opc_process(const Where& at, const std::vector<std::string>& args);
  void add_opc_rails(const Where& at, const std::vector<std::string>& args, bool supplies);
  void set_opc_temperature(const Where& at, const std::vector<std::string>& args);
  void set_opc_kit_liberty(const Where& at, const std::vector<std::string>& args);
  void set_config_opt(const Where& at, const std::vector<std::string>& args);
  void import_driver(const Where& at, const std::vector<std::string>& args);
  void begin_pin_type(const Where& at, const std::string& name, const std::string& parent);
  void set_pin_type_value(const Where& at, const std::string& key, const std::string& value);
  void end_pin_type();
  void cell_command(const Where& at, const std::string& command, std::vector<std::string> args);

private:
  OperatingCondition& condition_at(const Where& at, const std::string& name);
  void finish_cell(Cell& cell) const;
  void check_rail(const Where& at, const std::string& rail) const;
  void prepare_cell_netlist(const Where& at, Cell& cell, const std::vector<std::string>& args);
  void csm_command(const Where& at, Cell& cell, const std::string& command, const std::vector<std::string>& args);
  void resolve_into(const std::string& name, PinType& out,
                    std::vector<std::string>& chain) const;

  std::map<std::string, OperatingCondition> conditions_;
  std::vector<std::string> condition_order_;
  std::map<std::string, PinTypeBody> pin_types_;
  std::string open_pin_type_;
  std::map<std::string, Cell> cells_;
  std::map<std::string, DriverCell> drivers_;
  Cell* open_cell_ = nullptr;
  std::vector<std::string> active_pvts_;
  Where active_pvts_at_;
  size_t run_list_maxsize_ = 0;
  std::string simulator_cmd_ = "ngspice";
};

// Numbers of the configuration
double parse_number(const Where& at, const std::string& text, const std::string& what);
std::vector<double> parse_number_list(const Where& at, const std::string& text,
                                      const std::string& what);
std::vector<double> geometric_grid(double smallest, double largest, int steps);

}  // namespace cupring
