// ============================================================
// Model.h  Configuration data shared by every stage
// ============================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace cupring {

// Source location
struct Where {
  std::string file;
  int line = 0;
  std::string str() const;
};

// Every input error carries the file and line that caused it.
class InputError : public std::runtime_error {
public:
  InputError(const Where& where, const std::string& message);
  InputError(const std::string& file, int line, const std::string& message);
  const Where& where() const { return where_; }

private:
  Where where_;
};

// Operating condition
struct Rail {
  std::string name;
  double volts = 0.0;
};

struct OperatingCondition {
  std::string name;
  std::string lib_path;      // .lib file of the device models
  std::string lib_section;   // section of that file, e.g. tt
  std::vector<Rail> supplies;
  std::vector<Rail> grounds;
  double temperature = 0.0;
  bool has_temperature = false;
  std::map<std::string, std::string> kit_liberty;  // kit library -> shipped Liberty path
  Where where;

  const Rail* rail(const std::string& rail_name) const;
};

// Pin type after inheritance
struct PinType {
  std::string name;
  std::string logic_high_name;
  std::string logic_low_name;
  double logic_high_threshold = 0.0;
  double logic_low_threshold = 0.0;
  double prop_delay_level = 0.0;
  std::vector<double> slews;  // seconds
  std::vector<double> loads;  // farads
  std::string driver_mode;    // pwl, active, active_waveform, custom or custom_perslew
  std::string driver;         // active modes: the driver cell of import_driver
  double driver_rise_time = 0.0;  // active modes: slew of the ramp into the driver
  double driver_fall_time = 0.0;
  std::string grid_condition;     // operating condition the grids were taken for, "" for none
  std::vector<double> driver_pwl_rise;  // custom: normalised time and level pairs
  std::vector<double> driver_pwl_fall;
  std::map<double, std::vector<double>> perslew_rise;  // custom_perslew: pairs by slew
  std::map<double, std::vector<double>> perslew_fall;
  std::vector<std::string> notes;  // choices the configuration made, for the log
  Where where;
};

// Driver cell of import_driver, for the active driver modes
struct DriverCell {
  std::string name;
  std::string netlist;      // SPICE file holding its .subckt
  std::string kit_library;  // library whose shipped Liberty gives its supply voltage
  std::string input;
  std::string output;
  std::vector<std::string> supplies;
  std::vector<std::string> grounds;
  std::vector<std::string> ports;  // .subckt order
  Where where;
};

// Kit Liberty header
struct KitHeader {
  std::string path;
  std::string library_name;
  double input_threshold_pct_rise = 0.0;
  double input_threshold_pct_fall = 0.0;
  double output_threshold_pct_rise = 0.0;
  double output_threshold_pct_fall = 0.0;
  double slew_lower_threshold_pct_rise = 0.0;
  double slew_lower_threshold_pct_fall = 0.0;
  double slew_upper_threshold_pct_rise = 0.0;
  double slew_upper_threshold_pct_fall = 0.0;
  double slew_derate_from_library = 0.0;
  std::string time_unit;                // as written, e.g. 1ns
  std::string voltage_unit;
  std::string current_unit;
  std::string leakage_power_unit;
  std::string pulling_resistance_unit;
  double capacitive_load_scale = 0.0;   // capacitive_load_unit(1.0, "pf") -> 1.0
  std::string capacitive_load_name;     // pf
  double time_seconds = 0.0;            // 1ns -> 1e-9
  double capacitance_farads = 0.0;      // 1pf -> 1e-12
  double nom_process = 0.0;
  double nom_temperature = 0.0;
  double nom_voltage = 0.0;
};

// Supply and ground ports a pin belongs to
struct RelatedPins {
  std::string power;
  std::string ground;
};

// Port classes of CELL.inst
enum class PortClass { Input, Output, Inout, Supply, Ground, Tie, Open };

struct Port {
  std::string name;
  PortClass kind = PortClass::Input;
  std::string pin_type;  // signal pins
  std::string rail;      // supplies, grounds and ties: rail name of the operating condition
  double tie_resistance = 0.0;  // ties: 0 for a source, else a resistor to the rail
  char pininfo = 0;             // I, O or B from *.PININFO, 0 when the netlist has none
  std::string power_rail;       // signal pins: rails of their pin type
  std::string ground_rail;
  RelatedPins named_related;    // signal pins: the domain chosen where the netlist reaches several
  Where where;

  bool is_signal() const {
    return kind == PortClass::Input || kind == PortClass::Output || kind == PortClass::Inout;
  }
};

// Level of a signal pin held during one arc
struct PinTie {
  std::string pin;
  std::string rail;
};

// CSM of an arc: its internal nodes, each at a SPICE node of the cell,
// and its stages, each driving out or an internal node from at most two
// fan-in nodes (in, out or internal)
struct CsmNodeSpec {
  std::string name;
  std::string spice;
  std::string low_rail;   // rails of its swing
  std::string high_rail;
  Where where;
  std::vector<std::string> off_rails;  // one a SPICE node: its level with its segment off, empty for none
};

struct CsmStageSpec {
  std::string node;
  std::vector<std::string> fan_in;
  Where where;
};

struct Arc {
  std::string from;
  std::string to;
  std::string sense;     // negative_unate, positive_unate
  std::vector<PinTie> ties;  // other signal inputs, held for this arc
  std::vector<std::string> when_pins;  // held or tied pins whose levels make the `when`; empty: the held ones
  std::string kit_when;  // `when` of the kit's group to compare with, empty for none
  Where where;
  int csm_points = 0;    // grid points per axis of its CSM tables, 0 for no CSM
  double csm_ramp_time = 0.0;    // seconds for a swing in its ramp decks, 0 for the default
  double csm_settle_time = 0.0;  // seconds each ramp row settles first, 0 for the default
  std::vector<CsmNodeSpec> csm_nodes;
  std::vector<CsmStageSpec> csm_stages;
  CsmNodeSpec csm_input;  // SPICE nodes held as the model's in, none for the arc's input pin
  std::vector<std::string> csm_subnet_keep;  // placements of its stage decks, empty for the whole cell
  std::vector<std::string> csm_held;         // SPICE nodes held at their operating-point level in its decks
  Where csm_subnet_where;
  std::vector<std::string> subnet_keep;  // placements its decks keep, empty for the whole cell
  Where subnet_where;
};

// Input capacitance measured on its own deck
struct CapacitanceRequest {
  std::string pin;
  std::vector<PinTie> ties;
  Where where;
};

// Capacitance of tied mode pins, all in one deck
struct TieCapacitanceRequest {
  std::vector<std::string> pins;  // empty in CELL.inst: every source tie with *.PININFO I
  double slew = 0.0;              // seconds, 20 % to 80 %
  std::vector<PinTie> ties;       // signal inputs, held
  Where where;
};

// Prepared netlist back-annotated from the match and extraction of the
// kit's layout
struct BackAnnotation {
  std::string kit_netlist;  // the kit's netlist, for the schematic as drawn
  std::string prepared;
  std::string differences;  // rows where the layout differs from the kit netlist
  std::string extraction;   // signoff configuration of the match and extraction
  std::string output;
  Where where;
};

struct Cell {
  std::string name;
  std::string inst_path;
  std::string netlist_path;
  int subckt_line = 0;
  std::vector<std::string> subckt_ports;  // order of the .SUBCKT line
  std::string kit_library;                // e.g. sky130_fd_sc_hd
  std::string lef_path;                   // for the area
  double drive_resistance = 0.0;          // ohm, sizes the simulated window
  double intrinsic_delay = 0.3e-9;        // seconds added to each edge's window
  double charge_delay = 0.0;              // the same where the input's charge is read, if longer
  double fastest_edge = 5e-12;            // seconds, floor of the time step's edge
  double kit_bound_percent = 0.0;         // median against the kit's tables; 0 takes the flow's
  size_t prepared_edits = 0;              // instances re-pointed by prepare_netlist
  std::string kit_netlist;                // prepare_netlist's kit netlist
  BackAnnotation annotation;              // empty output for none
  std::vector<Port> ports;
  std::map<std::string, std::string> functions;    // output -> Liberty function
  std::map<std::string, std::string> three_states; // output -> enable expression
  std::vector<Arc> arcs;
  std::vector<CapacitanceRequest> capacitance_requests;
  std::vector<TieCapacitanceRequest> tie_capacitance_requests;

  const Port* port(const std::string& port_name) const;
};

// NLDM results of one arc
struct NldmTable {
  std::vector<double> index_1;             // input transition, seconds
  std::vector<double> index_2;             // output load, farads
  std::vector<std::vector<double>> values; // [index_1][index_2], seconds
};

struct NldmArc {
  std::string related_pin;
  std::string pin;
  std::string timing_sense;
  std::string when;
  std::string sdf_cond;
  NldmTable cell_rise;
  NldmTable cell_fall;
  NldmTable rise_transition;
  NldmTable fall_transition;
};

struct PinCapacitance {
  std::string pin;
  double rise = 0.0;  // farads, charge over swing on a rising input
  double fall = 0.0;
};

struct CellResult {
  std::string cell;
  std::string corner;
  double area = 0.0;  // um^2
  std::vector<NldmArc> arcs;
  std::vector<PinCapacitance> capacitances;
  std::map<std::string, RelatedPins> related;  // pin -> domain from the netlist
};

}  // namespace cupring
