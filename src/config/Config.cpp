// ============================================================
// Config.cpp  configure.tcl and CELL.inst commands
// ============================================================
#include "config/Config.h"

#include <tcl.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <optional>
#include <set>
#include <sstream>

#include "netlist/Prepare.h"
#include "netlist/Subckt.h"
#include "util/Text.h"
#include "waveform/Driver.h"

namespace cupring {

namespace {

const std::set<std::string> kPinTypeKeys = {
    "logic_high_name",      "logic_low_name",       "logic_high_threshold",
    "logic_low_threshold",  "prop_delay_level",     "numsteps_slew",
    "smallest_slew",        "largest_slew",         "explicit_points_slew",
    "numsteps_load",        "smallest_load",        "largest_load",
    "explicit_points_load", "driver_mode",          "driver",
    "driver_pwl_rise",      "driver_pwl_fall",      "driver_rise_time",
    "driver_fall_time"};

// Grid parameters, which may name an operating condition
const std::set<std::string> kGridKeys = {
    "numsteps_slew", "smallest_slew", "largest_slew", "explicit_points_slew",
    "numsteps_load", "smallest_load", "largest_load", "explicit_points_load"};

// `key(condition)` splits into key and condition; a plain key has none.
std::pair<std::string, std::string> split_qualified(const std::string& key) {
  size_t open = key.find('(');
  if (open == std::string::npos || key.back() != ')') return {key, ""};
  return {key.substr(0, open), key.substr(open + 1, key.size() - open - 2)};
}

const char* kBodyNamespace = "::cupring::pintype_body";

// Interpreter state
struct Glue {
  Config* config = nullptr;
  std::vector<Where> body_starts;  // first line of each open pin type body
  std::optional<InputError> error;
};

Where caller_where(Tcl_Interp* interp, Glue& glue, std::string* command_text = nullptr) {
  Where where;
  if (Tcl_Eval(interp, "info frame -1") != TCL_OK) {
    Tcl_ResetResult(interp);
    return where;
  }
  Tcl_Obj* frame = Tcl_DuplicateObj(Tcl_GetObjResult(interp));
  Tcl_IncrRefCount(frame);
  auto field = [&](const char* key) -> std::string {
    Tcl_Obj* value = nullptr;
    Tcl_Obj* name = Tcl_NewStringObj(key, -1);
    Tcl_IncrRefCount(name);
    Tcl_DictObjGet(interp, frame, name, &value);
    Tcl_DecrRefCount(name);
    return value ? Tcl_GetString(value) : "";
  };
  std::string file = field("file");
  std::string line = field("line");
  if (command_text) *command_text = field("cmd");
  int number = line.empty() ? 0 : std::atoi(line.c_str());
  if (!file.empty()) {
    where.file = file;
    where.line = number;
  } else if (!glue.body_starts.empty()) {
    where.file = glue.body_starts.back().file;
    where.line = glue.body_starts.back().line + number - 1;
  }
  Tcl_DecrRefCount(frame);
  Tcl_ResetResult(interp);
  return where;
}

std::vector<std::string> string_args(int objc, Tcl_Obj* const objv[], int first) {
  std::vector<std::string> args;
  for (int i = first; i < objc; ++i) args.emplace_back(Tcl_GetString(objv[i]));
  return args;
}

int fail(Tcl_Interp* interp, Glue& glue, const InputError& error) {
  if (!glue.error) glue.error = error;
  Tcl_SetObjResult(interp, Tcl_NewStringObj(error.what(), -1));
  return TCL_ERROR;
}

// Commands
int opc_command(ClientData data, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  Glue& glue = *static_cast<Glue*>(data);
  Where at = caller_where(interp, glue);
  std::string name = Tcl_GetString(objv[0]);
  auto args = string_args(objc, objv, 1);
  try {
    if (name == "create_operating_condition") glue.config->create_operating_condition(at, args);
    else if (name == "set_opc_process") glue.config->set_opc_process(at, args);
    else if (name == "add_opc_supplies") glue.config->add_opc_rails(at, args, true);
    else if (name == "add_opc_grounds") glue.config->add_opc_rails(at, args, false);
    else if (name == "set_opc_temperature") glue.config->set_opc_temperature(at, args);
    else if (name == "set_opc_kit_liberty") glue.config->set_opc_kit_liberty(at, args);
    else if (name == "set_config_opt") glue.config->set_config_opt(at, args);
    else if (name == "import_driver") glue.config->import_driver(at, args);
  } catch (const InputError& error) {
    return fail(interp, glue, error);
  }
  return TCL_OK;
}

int body_set_command(ClientData data, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  Glue& glue = *static_cast<Glue*>(data);
  if (objc == 2) {
    Tcl_Obj* value = Tcl_ObjGetVar2(interp, objv[1], nullptr, TCL_LEAVE_ERR_MSG);
    if (!value) return TCL_ERROR;
    Tcl_SetObjResult(interp, value);
    return TCL_OK;
  }
  Where at = caller_where(interp, glue);
  if (objc != 3) return fail(interp, glue, InputError(at, "set takes a parameter and a value"));
  try {
    glue.config->set_pin_type_value(at, Tcl_GetString(objv[1]), Tcl_GetString(objv[2]));
  } catch (const InputError& error) {
    return fail(interp, glue, error);
  }
  // A grid of one condition is kept apart from the plain variable of its name
  if (!split_qualified(Tcl_GetString(objv[1])).second.empty()) {
    Tcl_SetObjResult(interp, objv[2]);
    return TCL_OK;
  }
  Tcl_Obj* value = Tcl_ObjSetVar2(interp, objv[1], nullptr, objv[2], TCL_LEAVE_ERR_MSG);
  if (!value) return TCL_ERROR;
  Tcl_SetObjResult(interp, value);
  return TCL_OK;
}

int option_set_command(ClientData data, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  Glue& glue = *static_cast<Glue*>(data);
  Where at = caller_where(interp, glue);
  if (objc != 3) return fail(interp, glue, InputError(at, "set takes a global parameter and a value"));
  try {
    glue.config->set_config_opt(at, string_args(objc, objv, 1));
  } catch (const InputError& error) {
    return fail(interp, glue, error);
  }
  Tcl_SetObjResult(interp, objv[2]);
  return TCL_OK;
}

// Evaluates a command's last word as a body whose `set` is `setter`, with
// the lines of its errors counted from the body's first line.
int eval_body(Tcl_Interp* interp, Glue& glue, Tcl_Obj* body, Where start, const std::string& command_text,
              Tcl_ObjCmdProc* setter) {
  size_t offset = command_text.rfind(Tcl_GetString(body));
  if (offset != std::string::npos) start.line += count_lines(command_text, offset);
  glue.body_starts.push_back(start);

  std::string reset = std::string("namespace delete ") + kBodyNamespace +
                      "; namespace eval " + kBodyNamespace + " {}";
  Tcl_Eval(interp, (std::string("catch {") + reset + "}").c_str());
  Tcl_Eval(interp, (std::string("namespace eval ") + kBodyNamespace + " {}").c_str());
  Tcl_CreateObjCommand(interp, (std::string(kBodyNamespace) + "::set").c_str(), setter, &glue, nullptr);
  Tcl_Obj* words[4] = {Tcl_NewStringObj("namespace", -1), Tcl_NewStringObj("eval", -1),
                       Tcl_NewStringObj(kBodyNamespace, -1), body};
  for (auto* word : words) Tcl_IncrRefCount(word);
  int code = Tcl_EvalObjv(interp, 4, words, TCL_EVAL_NOERR);
  for (auto* word : words) Tcl_DecrRefCount(word);
  glue.body_starts.pop_back();
  if (code != TCL_OK && !glue.error) {
    Where inner = start;
    inner.line += Tcl_GetErrorLine(interp) - 1;
    return fail(interp, glue, InputError(inner, Tcl_GetStringResult(interp)));
  }
  return code;
}

int pintype_command(ClientData data, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  Glue& glue = *static_cast<Glue*>(data);
  std::string command_text;
  Where at = caller_where(interp, glue, &command_text);
  auto args = string_args(objc, objv, 1);
  std::string parent;
  if (args.size() == 4 && args[1] == "-parent") parent = args[2];
  else if (args.size() != 2) return fail(interp, glue, InputError(at, "usage: pintype NAME ?-parent PARENT? BODY"));
  try {
    glue.config->begin_pin_type(at, args[0], parent);
  } catch (const InputError& error) {
    return fail(interp, glue, error);
  }
  int code = eval_body(interp, glue, objv[objc - 1], at, command_text, body_set_command);
  glue.config->end_pin_type();
  return code;
}

// define_parameters default BODY: the global parameters of set_config_opt
int define_parameters_command(ClientData data, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  Glue& glue = *static_cast<Glue*>(data);
  std::string command_text;
  Where at = caller_where(interp, glue, &command_text);
  if (objc != 3 || std::string(Tcl_GetString(objv[1])) != "default")
    return fail(interp, glue, InputError(at, "usage: define_parameters default BODY"));
  return eval_body(interp, glue, objv[2], at, command_text, option_set_command);
}

int cell_tcl_command(ClientData data, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  Glue& glue = *static_cast<Glue*>(data);
  Where at = caller_where(interp, glue);
  try {
    glue.config->cell_command(at, Tcl_GetString(objv[0]), string_args(objc, objv, 1));
  } catch (const InputError& error) {
    return fail(interp, glue, error);
  }
  return TCL_OK;
}

// One glue block per interpreter, freed with it
void free_glue(ClientData data, Tcl_Interp*) { delete static_cast<Glue*>(data); }

Glue& glue_of(Tcl_Interp* interp) {
  return *static_cast<Glue*>(Tcl_GetAssocData(interp, "cupring_config", nullptr));
}

void source_file(Tcl_Interp* interp, const std::string& path) {
  std::ifstream probe(path);
  if (!probe) throw InputError(path, 0, "cannot read file");
  Glue& glue = glue_of(interp);
  glue.error.reset();
  if (Tcl_EvalFile(interp, path.c_str()) == TCL_OK) return;
  if (glue.error) {
    InputError error = *glue.error;
    glue.error.reset();
    throw error;
  }
  throw InputError(path, Tcl_GetErrorLine(interp), Tcl_GetStringResult(interp));
}

bool near_equal(double a, double b) {
  return std::fabs(a - b) <= 1e-12 * std::max(1.0, std::fabs(b));
}

}  // namespace

// ============================================================
// Numbers
// ============================================================
double parse_number(const Where& at, const std::string& text, const std::string& what) {
  std::string word = trim(text);
  char* end = nullptr;
  double value = std::strtod(word.c_str(), &end);
  if (word.empty() || *end != '\0' || !std::isfinite(value))
    throw InputError(at, what + " is not a number: '" + text + "'");
  return value;
}

std::vector<double> parse_number_list(const Where& at, const std::string& text,
                                      const std::string& what) {
  std::vector<double> values;
  for (auto& word : split_words(text)) values.push_back(parse_number(at, word, what));
  if (values.empty()) throw InputError(at, what + " is empty");
  return values;
}

std::vector<double> geometric_grid(double smallest, double largest, int steps) {
  std::vector<double> grid;
  if (steps == 1) return {smallest};
  for (int i = 0; i < steps; ++i)
    grid.push_back(smallest * std::pow(largest / smallest, double(i) / (steps - 1)));
  grid.back() = largest;
  return grid;
}

// ============================================================
// Registration and reading
// ============================================================
void Config::register_commands(Tcl_Interp* interp) {
  auto* glue = new Glue;
  glue->config = this;
  Tcl_SetAssocData(interp, "cupring_config", free_glue, glue);
  for (const char* name : {"create_operating_condition", "set_opc_process", "add_opc_supplies",
                           "add_opc_grounds", "set_opc_temperature", "set_opc_kit_liberty", "set_config_opt",
                           "import_driver"})
    Tcl_CreateObjCommand(interp, name, opc_command, glue, nullptr);

  Tcl_CreateObjCommand(interp, "pintype", pintype_command, glue, nullptr);
  Tcl_CreateObjCommand(interp, "define_parameters", define_parameters_command, glue, nullptr);
  for (const char* name : {"set_netlist", "set_kit_library", "set_lef", "set_drive_resistance", "set_timing_window",
                           "set_kit_bound", "back_annotate",
                           "add_pin", "add_supply", "add_ground", "add_tie", "add_open",
                           "add_function", "add_three_state", "add_arc", "add_capacitance",
                           "add_tie_capacitances", "prepare_netlist", "add_csm_arc", "add_csm_node", "add_csm_input",
                           "add_csm_stage", "add_csm_subnet", "add_csm_hold", "add_subnet"})
    Tcl_CreateObjCommand(interp, name, cell_tcl_command, glue, nullptr);
}

void Config::read_configuration(Tcl_Interp* interp, const std::string& path) {
  source_file(interp, path);
  if (conditions_.empty()) throw InputError(path, 0, "no operating condition");
  for (const auto& [name, condition] : conditions_) {
    if (condition.lib_path.empty())
      throw InputError(condition.where, "operating condition " + name + " has no set_opc_process");
    if (!condition.has_temperature)
      throw InputError(condition.where, "operating condition " + name + " has no temperature");
  }
  for (const auto& entry : pin_types_) {
    pin_type(entry.first);
    for (const auto& condition : condition_order_) pin_type(entry.first, condition);
  }
  for (const auto& name : active_pvts_)
    if (!conditions_.count(name)) throw InputError(active_pvts_at_, "active_pvts names no operating condition " + name);
  if (active_pvts_.empty()) active_pvts_ = condition_order_;
}

void Config::set_config_opt(const Where& at, const std::vector<std::string>& args) {
  if (args.size() != 2) throw InputError(at, "usage: set_config_opt NAME VALUE");
  const std::string& name = args[0];
  const std::string& value = args[1];
  if (name == "active_pvts") {
    active_pvts_ = split_words(value);
    active_pvts_at_ = at;
    if (active_pvts_.empty()) throw InputError(at, "active_pvts is empty");
  } else if (name == "run_list_maxsize") {
    double count = parse_number(at, value, name);
    if (!(count >= 1) || count != std::floor(count) || count > 1e6)
      throw InputError(at, "run_list_maxsize must be a whole number of decks from 1");
    run_list_maxsize_ = static_cast<size_t>(count);
  } else if (name == "simulator_cmd") {
    if (split_words(value).empty()) throw InputError(at, "simulator_cmd is empty");
    simulator_cmd_ = trim(value);
  } else {
    throw InputError(at, "unknown config option " + name + "; known are active_pvts, run_list_maxsize, simulator_cmd");
  }
}

// Driver cells
// ============================================================
void Config::import_driver(const Where& at, const std::vector<std::string>& args) {
  const std::string usage =
      "usage: import_driver NAME -netlist PATH -kit_library LIBRARY -input PIN -output PIN -supplies {PINS} "
      "-grounds {PINS}";
  if (args.size() != 13) throw InputError(at, usage);
  DriverCell driver;
  driver.name = args[0];
  driver.where = at;
  std::map<std::string, std::string> options;
  for (size_t i = 1; i + 1 < args.size(); i += 2) {
    static const std::set<std::string> kOptions = {"-netlist", "-kit_library", "-input", "-output", "-supplies",
                                                   "-grounds"};
    if (!kOptions.count(args[i]) || options.count(args[i])) throw InputError(at, usage);
    options[args[i]] = args[i + 1];
  }
  if (drivers_.count(driver.name))
    throw InputError(at, "driver " + driver.name + " imported twice, first at " + drivers_.at(driver.name).where.str());
  driver.netlist = options.at("-netlist");
  driver.kit_library = options.at("-kit_library");
  driver.input = options.at("-input");
  driver.output = options.at("-output");
  driver.supplies = split_words(options.at("-supplies"));
  driver.grounds = split_words(options.at("-grounds"));
  if (driver.supplies.empty() || driver.grounds.empty())
    throw InputError(at, "driver " + driver.name + " needs at least one supply and one ground pin");

  // Every port of the .subckt line named exactly once
  SubcktHeader header;
  try {
    header = read_subckt_header(driver.netlist, driver.name);
  } catch (const InputError& error) {
    throw InputError(at, error.what());
  }
  driver.ports = header.ports;
  std::map<std::string, int> named;
  for (const auto* pin : {&driver.input, &driver.output}) ++named[*pin];
  for (const auto* pins : {&driver.supplies, &driver.grounds})
    for (const auto& pin : *pins) ++named[pin];
  for (const auto& [pin, count] : named) {
    if (std::find(driver.ports.begin(), driver.ports.end(), pin) == driver.ports.end())
      throw InputError(at, "driver " + driver.name + " has no port " + pin + " in " + driver.netlist);
    if (count > 1) throw InputError(at, "driver " + driver.name + " names port " + pin + " twice");
  }
  for (const auto& port : driver.ports)
    if (!named.count(port)) throw InputError(at, "driver " + driver.name + " leaves port " + port + " unnamed");
  drivers_[driver.name] = driver;
}

const DriverCell& Config::driver(const std::string& name) const {
  auto found = drivers_.find(name);
  if (found == drivers_.end()) throw InputError(Where{}, "driver " + name + " was not imported");
  return found->second;
}

std::vector<std::string> Config::read_cell_list(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot read cell list");
  std::vector<std::string> cells;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string text = trim(line.substr(0, line.find('#')));
    if (text.empty()) continue;
    if (split_words(text).size() != 1) throw InputError(path, number, "one cell name a line");
    cells.push_back(text);
  }
  if (cells.empty()) throw InputError(path, 0, "cell list is empty");
  return cells;
}

// ============================================================
// Operating conditions
// ============================================================
OperatingCondition& Config::condition_at(const Where& at, const std::string& name) {
  auto found = conditions_.find(name);
  if (found == conditions_.end()) throw InputError(at, "unknown operating condition " + name);
  return found->second;
}

const OperatingCondition& Config::condition(const std::string& name) const {
  auto found = conditions_.find(name);
  if (found == conditions_.end()) throw InputError(Where{}, "unknown operating condition " + name);
  return found->second;
}

void Config::create_operating_condition(const Where& at, const std::vector<std::string>& args) {
  if (args.size() != 1) throw InputError(at, "usage: create_operating_condition NAME");
  auto found = conditions_.find(args[0]);
  if (found != conditions_.end())
    throw InputError(at, "duplicate operating condition " + args[0] + ", first made at " +
                             found->second.where.str());
  OperatingCondition condition;
  condition.name = args[0];
  condition.where = at;
  conditions_[args[0]] = condition;
  condition_order_.push_back(args[0]);
}

void Config::set_opc_process(const Where& at, const std::vector<std::string>& args) {
  if (args.size() != 2) throw InputError(at, "usage: set_opc_process NAME {.lib 'PATH' SECTION}");
  OperatingCondition& condition = condition_at(at, args[0]);
  std::string spec = trim(args[1]);
  if (spec.size() >= 2 && spec.front() == '{' && spec.back() == '}')
    spec = trim(spec.substr(1, spec.size() - 2));
  if (spec.empty()) throw InputError(at, "no process given for " + args[0]);
  auto words = split_words(spec);
  if (words.size() != 3 || lower(words[0]) != ".lib")
    throw InputError(at, "process must read {.lib 'PATH' SECTION}: " + args[1]);
  std::string path = words[1];
  if (path.size() >= 2 && (path.front() == '\'' || path.front() == '"') && path.back() == path.front())
    path = path.substr(1, path.size() - 2);
  condition.lib_path = path;
  condition.lib_section = words[2];
  std::ifstream probe(path);
  if (!probe) throw InputError(at, "model library not found: " + path);
}

void Config::add_opc_rails(const Where& at, const std::vector<std::string>& args, bool supplies) {
  if (args.size() < 3 || args.size() % 2 != 1)
    throw InputError(at, std::string("usage: ") + (supplies ? "add_opc_supplies" : "add_opc_grounds") +
                             " NAME RAIL VOLTS ...");
  OperatingCondition& condition = condition_at(at, args[0]);
  for (size_t i = 1; i < args.size(); i += 2) {
    if (condition.rail(args[i])) throw InputError(at, "rail " + args[i] + " given twice");
    Rail rail{args[i], parse_number(at, args[i + 1], "volts of " + args[i])};
    (supplies ? condition.supplies : condition.grounds).push_back(rail);
  }
}

void Config::set_opc_temperature(const Where& at, const std::vector<std::string>& args) {
  if (args.size() != 2) throw InputError(at, "usage: set_opc_temperature NAME CELSIUS");
  OperatingCondition& condition = condition_at(at, args[0]);
  condition.temperature = parse_number(at, args[1], "temperature");
  condition.has_temperature = true;
}

void Config::set_opc_kit_liberty(const Where& at, const std::vector<std::string>& args) {
  if (args.size() != 3) throw InputError(at, "usage: set_opc_kit_liberty NAME LIBRARY PATH");
  OperatingCondition& condition = condition_at(at, args[0]);
  std::ifstream probe(args[2]);
  if (!probe) throw InputError(at, "kit Liberty not found: " + args[2]);
  condition.kit_liberty[args[1]] = args[2];
}

// ============================================================
// Pin types
// ============================================================
void Config::begin_pin_type(const Where& at, const std::string& name, const std::string& parent) {
  auto found = pin_types_.find(name);
  if (found != pin_types_.end())
    throw InputError(at, "duplicate pin type " + name + ", first made at " + found->second.where.str());
  PinTypeBody body;
  body.name = name;
  body.parent = parent;
  body.where = at;
  pin_types_[name] = body;
  open_pin_type_ = name;
}

void Config::set_pin_type_value(const Where& at, const std::string& key, const std::string& value) {
  if (open_pin_type_.empty()) throw InputError(at, "set outside a pin type");
  auto [base, condition] = split_qualified(key);
  if (!kPinTypeKeys.count(base)) throw InputError(at, "unknown parameter " + key);
  if (key.find('(') != std::string::npos && (condition.empty() || !kGridKeys.count(base)))
    throw InputError(at, "only a grid parameter names an operating condition, as in explicit_points_load(ss); not " + key);
  PinTypeBody& body = pin_types_[open_pin_type_];
  body.values[key] = value;
  body.set_at[key] = at;
}

void Config::end_pin_type() { open_pin_type_.clear(); }

void Config::resolve_into(const std::string& name, PinType& out,
                          std::vector<std::string>& chain) const {
  const PinTypeBody& body = pin_types_.at(name);
  for (const auto& seen : chain) {
    if (seen == name) {
      std::string cycle;
      for (const auto& member : chain) cycle += member + " -> ";
      throw InputError(body.where, "inheritance cycle " + cycle + name);
    }
  }
  chain.push_back(name);
  if (!body.parent.empty()) {
    if (!pin_types_.count(body.parent))
      throw InputError(body.where, "unknown parent " + body.parent + " of pin type " + name);
    resolve_into(body.parent, out, chain);
  }
}

PinType Config::pin_type(const std::string& name, const std::string& condition) const {
  if (!pin_types_.count(name)) throw InputError(Where{}, "unknown pin type " + name);
  if (!condition.empty() && !conditions_.count(condition))
    throw InputError(pin_types_.at(name).where, "no operating condition " + condition);
  std::vector<std::string> chain;
  PinType unused;
  resolve_into(name, unused, chain);

  // Values, parent first; in each pin type a grid of the condition wins
  // over its plain grid, and a child's plain grid over its parent's.
  std::map<std::string, std::pair<std::string, Where>> values;
  std::set<std::string> of_condition;
  for (auto it = chain.rbegin(); it != chain.rend(); ++it) {
    const PinTypeBody& body = pin_types_.at(*it);
    for (const auto& [key, value] : body.values) {
      auto [base, named] = split_qualified(key);
      if (!named.empty() && !conditions_.count(named))
        throw InputError(body.set_at.at(key), key + " names no operating condition " + named);
      if (named.empty()) {
        values[key] = {value, body.set_at.at(key)};
        of_condition.erase(key);
      }
    }
    for (const auto& [key, value] : body.values) {
      auto [base, named] = split_qualified(key);
      if (!named.empty() && named == condition) {
        values[base] = {value, body.set_at.at(key)};
        of_condition.insert(base);
      }
    }
  }
  const Where& home = pin_types_.at(name).where;
  auto text = [&](const std::string& key) -> std::optional<std::pair<std::string, Where>> {
    auto found = values.find(key);
    if (found == values.end()) return std::nullopt;
    return found->second;
  };
  auto number = [&](const std::string& key) -> double {
    auto value = text(key);
    if (!value) throw InputError(home, "pin type " + name + " has no " + key);
    return parse_number(value->second, value->first, key);
  };
  auto fraction = [&](const std::string& key) -> double {
    double value = number(key);
    if (!(value > 0.0 && value < 1.0))
      throw InputError(text(key)->second, key + " must lie between 0 and 1");
    return value;
  };

  PinType type;
  type.name = name;
  type.where = home;
  type.grid_condition = condition;
  if (auto high = text("logic_high_name")) type.logic_high_name = trim(high->first);
  if (auto low = text("logic_low_name")) type.logic_low_name = trim(low->first);
  if (type.logic_high_name.empty() || type.logic_low_name.empty())
    throw InputError(home, "pin type " + name + " needs logic_high_name and logic_low_name");
  type.logic_high_threshold = fraction("logic_high_threshold");
  type.logic_low_threshold = fraction("logic_low_threshold");
  type.prop_delay_level = fraction("prop_delay_level");
  if (type.logic_low_threshold >= type.logic_high_threshold)
    throw InputError(text("logic_low_threshold")->second,
                     "logic_low_threshold must lie below logic_high_threshold");

  // Grids
  auto grid = [&](const std::string& axis) -> std::vector<double> {
    if (auto points = text("explicit_points_" + axis)) {
      auto values = parse_number_list(points->second, points->first, "explicit_points_" + axis);
      for (size_t i = 0; i < values.size(); ++i) {
        if (!(values[i] > 0.0)) throw InputError(points->second, "explicit_points_" + axis + " must be positive");
        if (i && !(values[i] > values[i - 1]))
          throw InputError(points->second, "explicit_points_" + axis + " must increase");
      }
      return values;
    }
    if (!text("numsteps_" + axis) && !text("smallest_" + axis) && !text("largest_" + axis)) return {};
    double steps = number("numsteps_" + axis);
    double smallest = number("smallest_" + axis);
    double largest = number("largest_" + axis);
    Where steps_at = text("numsteps_" + axis)->second;
    if (steps < 1 || steps != std::floor(steps) || steps > 100)
      throw InputError(steps_at, "numsteps_" + axis + " must be a whole number from 1 to 100");
    if (!(smallest > 0.0)) throw InputError(text("smallest_" + axis)->second, "smallest_" + axis + " must be positive");
    if (!(largest >= smallest) || (steps > 1 && !(largest > smallest)))
      throw InputError(text("largest_" + axis)->second, "largest_" + axis + " must exceed smallest_" + axis);
    return geometric_grid(smallest, largest, static_cast<int>(steps));
  };
  type.slews = grid("slew");
  type.loads = grid("load");
  for (const char* axis : {"slew", "load"}) {
    std::string both = std::string("explicit_points_") + axis;
    if (text(both) && text(std::string("numsteps_") + axis))
      type.notes.push_back(both + " wins over numsteps_" + axis + ", as the reference document's rule gives");
    for (const char* key : {"explicit_points_", "numsteps_", "smallest_", "largest_"})
      if (of_condition.count(key + std::string(axis)))
        type.notes.push_back(std::string(key) + axis + " of operating condition " + condition + " is taken");
  }

  // Driver mode, hyphenated names as synonyms
  type.driver_mode = "pwl";
  Where mode_at = home;
  if (auto mode = text("driver_mode")) {
    type.driver_mode = trim(mode->first);
    std::replace(type.driver_mode.begin(), type.driver_mode.end(), '-', '_');
    mode_at = mode->second;
  }
  if (type.driver_mode == "emulated")
    throw InputError(mode_at, "driver_mode emulated (the CCS predriver) is not a mode of Cupring; use pwl, active, "
                              "active_waveform, custom or custom_perslew");
  static const std::set<std::string> kModes = {"pwl", "active", "active_waveform", "custom", "custom_perslew"};
  if (!kModes.count(type.driver_mode)) throw InputError(mode_at, "unknown driver_mode " + type.driver_mode);

  // Active driver
  if (type.driver_mode == "active" || type.driver_mode == "active_waveform") {
    auto cell = text("driver");
    if (!cell) throw InputError(mode_at, "driver_mode " + type.driver_mode + " needs driver");
    type.driver = trim(cell->first);
    if (!drivers_.count(type.driver))
      throw InputError(cell->second, "driver " + type.driver + " was not imported by import_driver");
    for (const char* key : {"driver_rise_time", "driver_fall_time"}) {
      if (!text(key)) throw InputError(mode_at, "driver_mode " + type.driver_mode + " needs " + key);
      double value = number(key);
      if (!(value > 0.0)) throw InputError(text(key)->second, std::string(key) + " must be positive");
      (std::string(key) == "driver_rise_time" ? type.driver_rise_time : type.driver_fall_time) = value;
    }
  }

  // Custom edges
  auto list = [&](const std::string& key) {
    auto value = text(key);
    if (!value) throw InputError(mode_at, "driver_mode " + type.driver_mode + " needs " + key);
    return *value;
  };
  if (type.driver_mode == "custom") {
    for (bool rising : {true, false}) {
      std::string key = rising ? "driver_pwl_rise" : "driver_pwl_fall";
      auto value = list(key);
      auto pairs = parse_number_list(value.second, value.first, key);
      try {
        edge_shape(pairs, rising, key);
      } catch (const std::runtime_error& error) {
        throw InputError(value.second, error.what());
      }
      (rising ? type.driver_pwl_rise : type.driver_pwl_fall) = pairs;
    }
  } else if (type.driver_mode == "custom_perslew") {
    for (bool rising : {true, false}) {
      std::string key = rising ? "driver_pwl_rise" : "driver_pwl_fall";
      auto value = list(key);
      int count = 0;
      const char** words = nullptr;
      if (Tcl_SplitList(nullptr, value.first.c_str(), &count, &words) != TCL_OK)
        throw InputError(value.second, key + " is no Tcl list");
      std::vector<std::string> items(words, words + count);
      Tcl_Free(reinterpret_cast<char*>(words));
      std::map<double, std::vector<double>> lists;
      try {
        lists = perslew_lists(items, key);
        for (const auto& [slew, pairs] : lists) edge_shape(pairs, rising, key + " of slew " + format_number(slew));
      } catch (const std::runtime_error& error) {
        throw InputError(value.second, error.what());
      }
      for (double slew : type.slews)
        if (!perslew_list(lists, slew))
          throw InputError(value.second, key + " has no list for slew " + format_number(slew));
      (rising ? type.perslew_rise : type.perslew_fall) = lists;
    }
  }
  return type;
}

void Config::check_thresholds(const Cell& cell, const KitHeader& header) const {
  auto check = [&](const PinType& type, double fraction, double pct, const char* attribute) {
    if (!near_equal(fraction * 100.0, pct)) {
      std::ostringstream message;
      message << "pin type " << type.name << " gives " << format_number(fraction * 100.0) << " % where "
              << header.path << " has " << attribute << " " << format_number(pct);
      throw InputError(type.where, message.str());
    }
  };
  for (const auto& arc : cell.arcs) {
    PinType input = pin_type(cell.port(arc.from)->pin_type);
    PinType output = pin_type(cell.port(arc.to)->pin_type);
    check(input, input.prop_delay_level, header.input_threshold_pct_rise, "input_threshold_pct_rise");
    check(input, input.prop_delay_level, header.input_threshold_pct_fall, "input_threshold_pct_fall");
    check(output, output.prop_delay_level, header.output_threshold_pct_rise, "output_threshold_pct_rise");
    check(output, output.prop_delay_level, header.output_threshold_pct_fall, "output_threshold_pct_fall");
    for (const PinType* type : {&input, &output}) {
      check(*type, type->logic_low_threshold, header.slew_lower_threshold_pct_rise, "slew_lower_threshold_pct_rise");
      check(*type, type->logic_low_threshold, header.slew_lower_threshold_pct_fall, "slew_lower_threshold_pct_fall");
      check(*type, type->logic_high_threshold, header.slew_upper_threshold_pct_rise, "slew_upper_threshold_pct_rise");
      check(*type, type->logic_high_threshold, header.slew_upper_threshold_pct_fall, "slew_upper_threshold_pct_fall");
    }
  }
}

// ============================================================
// Cells
// ============================================================
const Cell& Config::read_cell(Tcl_Interp* interp, const std::string& cell_name,
                              const std::string& inst_path) {
  if (cells_.count(cell_name)) throw InputError(inst_path, 0, "cell " + cell_name + " read twice");
  Cell cell;
  cell.name = cell_name;
  cell.inst_path = inst_path;
  open_cell_ = &cell;
  try {
    source_file(interp, inst_path);
  } catch (...) {
    open_cell_ = nullptr;
    throw;
  }
  open_cell_ = nullptr;
  finish_cell(cell);
  return cells_[cell_name] = cell;
}

const Cell& Config::cell(const std::string& name) const {
  auto found = cells_.find(name);
  if (found == cells_.end()) throw InputError(Where{}, "unknown cell " + name);
  return found->second;
}

void Config::cell_command(const Where& at, const std::string& command, std::vector<std::string> args) {
  if (!open_cell_) throw InputError(at, command + " belongs in a CELL.inst file");
  Cell& cell = *open_cell_;
  auto need = [&](size_t count, const char* usage) {
    if (args.size() != count) throw InputError(at, std::string("usage: ") + usage);
  };
  // A trailing -related {POWER GROUND} names a port's domain
  RelatedPins named;
  if (command == "add_pin" || command == "add_tie" || command == "add_open") {
    if (args.size() >= 2 && args[args.size() - 2] == "-related") {
      auto names = split_words(args.back());
      if (names.size() != 2) throw InputError(at, "-related takes a power and a ground pin");
      named = {names[0], names[1]};
      args.resize(args.size() - 2);
    }
  }
  auto add_port = [&](Port port) {
    port.named_related = named;
    if (cell.port(port.name)) throw InputError(at, "port " + port.name + " classified twice");
    port.where = at;
    cell.ports.push_back(port);
  };

  if (command == "set_netlist") {
    need(1, "set_netlist PATH");
    cell.netlist_path = args[0];
    cell.annotation = BackAnnotation();
  } else if (command == "back_annotate") {
    const std::string usage = "usage: back_annotate -differences PATH -extraction PATH -output PATH";
    if (args.size() != 6) throw InputError(at, usage);
    BackAnnotation annotation;
    for (size_t i = 0; i < args.size(); i += 2) {
      if (args[i] == "-differences") annotation.differences = args[i + 1];
      else if (args[i] == "-extraction") annotation.extraction = args[i + 1];
      else if (args[i] == "-output") annotation.output = args[i + 1];
      else throw InputError(at, "back_annotate has no option " + args[i]);
    }
    if (annotation.differences.empty() || annotation.extraction.empty() || annotation.output.empty())
      throw InputError(at, usage);
    if (cell.kit_netlist.empty()) throw InputError(at, "back_annotate needs prepare_netlist before it");
    for (const auto& path : {annotation.differences, annotation.extraction})
      if (!std::ifstream(path)) throw InputError(at, "cannot read " + path);
    annotation.kit_netlist = cell.kit_netlist;
    annotation.prepared = cell.netlist_path;
    annotation.where = at;
    cell.annotation = annotation;
    cell.netlist_path = annotation.output;
  } else if (command == "set_kit_library") {
    need(1, "set_kit_library NAME");
    cell.kit_library = args[0];
  } else if (command == "set_lef") {
    need(1, "set_lef PATH");
    cell.lef_path = args[0];
  } else if (command == "set_drive_resistance") {
    need(1, "set_drive_resistance OHMS");
    cell.drive_resistance = parse_number(at, args[0], "drive resistance");
    if (!(cell.drive_resistance > 0)) throw InputError(at, "drive resistance must be positive");
  } else if (command == "set_kit_bound") {
    need(1, "set_kit_bound PERCENT");
    cell.kit_bound_percent = parse_number(at, args[0], "kit bound");
    if (!(cell.kit_bound_percent > 0) || cell.kit_bound_percent > 100)
      throw InputError(at, "the kit bound is a percentage above 0 and at most 100");
  } else if (command == "set_timing_window") {
    if (args.size() != 4 && args.size() != 6)
      throw InputError(at, "usage: set_timing_window -intrinsic SECONDS -edge SECONDS ?-charge SECONDS?");
    cell.charge_delay = 0.0;
    for (size_t i = 0; i < args.size(); i += 2) {
      double value = parse_number(at, args[i + 1], args[i]);
      if (!(value > 0)) throw InputError(at, args[i] + " must be positive");
      if (args[i] == "-intrinsic") cell.intrinsic_delay = value;
      else if (args[i] == "-edge") cell.fastest_edge = value;
      else if (args[i] == "-charge") cell.charge_delay = value;
      else throw InputError(at, "set_timing_window has no option " + args[i]);
    }
  } else if (command == "add_pin") {
    need(3, "add_pin PORT PINTYPE -input|-output|-inout ?-related {POWER GROUND}?");
    if (!pin_types_.count(args[1])) throw InputError(at, "unknown pin type " + args[1]);
    Port port;
    port.name = args[0];
    port.pin_type = args[1];
    if (args[2] == "-input") port.kind = PortClass::Input;
    else if (args[2] == "-output") port.kind = PortClass::Output;
    else if (args[2] == "-inout") port.kind = PortClass::Inout;
    else throw InputError(at, "add_pin direction must be -input, -output or -inout, not " + args[2]);
    add_port(port);
  } else if (command == "add_supply" || command == "add_ground" || command == "add_tie") {
    bool resistor = command == "add_tie" && args.size() == 4 && args[2] == "-resistance";
    if (!resistor)
      need(2, (command + " PORT RAIL" + (command == "add_tie" ? " ?-resistance OHMS? ?-related {POWER GROUND}?" : ""))
                  .c_str());
    if (command != "add_tie" && !named.power.empty()) throw InputError(at, command + " takes no -related");
    Port port;
    port.name = args[0];
    port.rail = args[1];
    port.kind = command == "add_supply" ? PortClass::Supply
              : command == "add_ground" ? PortClass::Ground : PortClass::Tie;
    if (resistor) {
      port.tie_resistance = parse_number(at, args[3], "tie resistance");
      if (!(port.tie_resistance > 0)) throw InputError(at, "tie resistance must be positive");
    }
    check_rail(at, port.rail);

    // A mode pin tied high is taken to belong to the domain of its rail.
    if (port.kind == PortClass::Tie)
      for (const auto& [name, condition] : conditions_)
        for (const auto& rail : condition.supplies)
          if (rail.name == port.rail) port.power_rail = port.rail;
    add_port(port);
  } else if (command == "add_open") {
    need(1, "add_open PORT ?-related {POWER GROUND}?");
    Port port;
    port.name = args[0];
    port.kind = PortClass::Open;
    add_port(port);
  } else if (command == "add_three_state") {
    need(2, "add_three_state PIN ENABLE");
    cell.three_states[args[0]] = args[1];
  } else if (command == "add_capacitance") {
    CapacitanceRequest request;
    request.where = at;
    if (args.size() != 2 && args.size() != 4) throw InputError(at, "usage: add_capacitance -pin PIN ?-tie {PIN RAIL ...}?");
    for (size_t i = 0; i < args.size(); i += 2) {
      if (args[i] == "-pin") request.pin = args[i + 1];
      else if (args[i] == "-tie") request.ties = parse_ties(at, args[i + 1]);
      else throw InputError(at, "add_capacitance has no option " + args[i]);
    }
    if (request.pin.empty()) throw InputError(at, "add_capacitance needs -pin");
    cell.capacitance_requests.push_back(request);
  } else if (command == "add_tie_capacitances") {
    TieCapacitanceRequest request;
    request.where = at;
    bool has_slew = false;
    if (args.size() % 2)
      throw InputError(at, "usage: add_tie_capacitances -slew SECONDS ?-pins {PIN ...}? ?-tie {PIN RAIL ...}?");
    for (size_t i = 0; i < args.size(); i += 2) {
      if (args[i] == "-slew") {
        request.slew = parse_number(at, args[i + 1], "slew");
        if (!(request.slew > 0)) throw InputError(at, "slew must be positive");
        has_slew = true;
      } else if (args[i] == "-pins") {
        request.pins = split_words(args[i + 1]);
        if (request.pins.empty()) throw InputError(at, "-pins is empty");
      } else if (args[i] == "-tie") {
        request.ties = parse_ties(at, args[i + 1]);
      } else {
        throw InputError(at, "add_tie_capacitances has no option " + args[i]);
      }
    }
    if (!has_slew) throw InputError(at, "add_tie_capacitances needs -slew");
    cell.tie_capacitance_requests.push_back(request);
  } else if (command == "prepare_netlist") {
    prepare_cell_netlist(at, cell, args);
  } else if (command == "add_function") {
    need(2, "add_function PORT EXPRESSION");
    cell.functions[args[0]] = args[1];
  } else if (command == "add_arc") {
    if (args.size() < 6 || args.size() % 2) throw InputError(at, "usage: add_arc -from PIN -to PIN -sense SENSE ?-tie {PIN RAIL ...}? ?-when_pins {PIN ...}? ?-kit_when WHEN?");
    Arc arc;
    arc.where = at;
    for (size_t i = 0; i < args.size(); i += 2) {
      if (args[i] == "-from") arc.from = args[i + 1];
      else if (args[i] == "-to") arc.to = args[i + 1];
      else if (args[i] == "-sense") arc.sense = args[i + 1];
      else if (args[i] == "-tie") arc.ties = parse_ties(at, args[i + 1]);
      else if (args[i] == "-kit_when") arc.kit_when = args[i + 1];
      else if (args[i] == "-when_pins") arc.when_pins = split_words(args[i + 1]);
      else throw InputError(at, "add_arc has no option " + args[i]);
    }
    if (arc.sense != "negative_unate" && arc.sense != "positive_unate")
      throw InputError(at, "sense must be negative_unate or positive_unate");
    cell.arcs.push_back(arc);
  } else if (command == "add_csm_arc" || command == "add_csm_node" || command == "add_csm_input" ||
             command == "add_csm_stage" || command == "add_csm_subnet" || command == "add_csm_hold") {
    csm_command(at, cell, command, args);
  } else if (command == "add_subnet") {
    std::map<std::string, std::string> options;
    for (size_t i = 0; i + 1 < args.size(); i += 2) options[args[i]] = args[i + 1];
    if (args.size() != 6 || options.size() != 3 || !options.count("-from") || !options.count("-to") ||
        !options.count("-keep"))
      throw InputError(at, "usage: add_subnet -from PIN -to PIN -keep {PLACEMENT ...}");
    Arc* arc = nullptr;
    for (auto& candidate : cell.arcs)
      if (candidate.from == options["-from"] && candidate.to == options["-to"]) arc = &candidate;
    if (!arc) throw InputError(at, "no arc from " + options["-from"] + " to " + options["-to"] + " for its sub-netlist");
    if (!arc->subnet_keep.empty()) throw InputError(at, "the arc's sub-netlist is named twice");
    arc->subnet_keep = split_words(options["-keep"]);
    if (arc->subnet_keep.empty()) throw InputError(at, "-keep names no placement");
    arc->subnet_where = at;
  }
}

// CSM description of an arc
// ============================================================
void Config::csm_command(const Where& at, Cell& cell, const std::string& command,
                         const std::vector<std::string>& args) {
  std::map<std::string, std::string> options;
  for (size_t i = 0; i + 1 < args.size(); i += 2) options[args[i]] = args[i + 1];
  auto usage = [&]() -> InputError {
    if (command == "add_csm_arc") return InputError(at, "usage: add_csm_arc -from PIN -to PIN -points N ?-ramp_time SECONDS? ?-settle_time SECONDS?");
    if (command == "add_csm_node")
      return InputError(at, "usage: add_csm_node -from PIN -to PIN -name NODE -spice {NODE ...} -rails {LOW HIGH} "
                            "?-off {RAIL ...}?");
    if (command == "add_csm_subnet") return InputError(at, "usage: add_csm_subnet -from PIN -to PIN -keep {PLACEMENT ...}");
    if (command == "add_csm_hold") return InputError(at, "usage: add_csm_hold -from PIN -to PIN -spice {NODE ...}");
    if (command == "add_csm_input")
      return InputError(at, "usage: add_csm_input -from PIN -to PIN -spice {NODE ...} -rails {LOW HIGH}");
    return InputError(at, "usage: add_csm_stage -from PIN -to PIN -node NODE -fan_in {NODE ...}");
  };
  std::set<std::string> allowed = {"-from", "-to"};
  if (command == "add_csm_arc") allowed.insert("-points");
  if (command == "add_csm_node") allowed.insert({"-name", "-spice", "-rails"});
  if (command == "add_csm_input") allowed.insert({"-spice", "-rails"});
  if (command == "add_csm_stage") allowed.insert({"-node", "-fan_in"});
  if (command == "add_csm_subnet") allowed.insert("-keep");
  if (command == "add_csm_hold") allowed.insert("-spice");
  bool has_off = command == "add_csm_node" && options.count("-off");
  if (has_off) allowed.insert("-off");
  bool has_ramp = command == "add_csm_arc" && options.count("-ramp_time");
  if (has_ramp) allowed.insert("-ramp_time");
  bool has_settle = command == "add_csm_arc" && options.count("-settle_time");
  if (has_settle) allowed.insert("-settle_time");
  if (args.size() % 2 || options.size() * 2 != args.size() || options.size() != allowed.size()) throw usage();
  for (const auto& [key, value] : options)
    if (!allowed.count(key)) throw usage();

  Arc* arc = nullptr;
  for (auto& candidate : cell.arcs)
    if (candidate.from == options["-from"] && candidate.to == options["-to"]) arc = &candidate;
  if (!arc) throw InputError(at, "no arc from " + options["-from"] + " to " + options["-to"] + " for its CSM");

  if (command == "add_csm_arc") {
    double points = parse_number(at, options["-points"], "-points");
    if (!(points >= 21) || points != std::floor(points) || points > 201)
      throw InputError(at, "a CSM table needs a whole number of 21 to 201 points per axis");
    arc->csm_points = static_cast<int>(points);
    if (has_ramp) {
      double seconds = parse_number(at, options["-ramp_time"], "-ramp_time");
      if (!(seconds >= 10e-12 && seconds <= 10e-9)) throw InputError(at, "-ramp_time takes 10 ps to 10 ns");
      arc->csm_ramp_time = seconds;
    }
    if (has_settle) {
      double seconds = parse_number(at, options["-settle_time"], "-settle_time");
      if (!(seconds >= 10e-12 && seconds <= 10e-9)) throw InputError(at, "-settle_time takes 10 ps to 10 ns");
      arc->csm_settle_time = seconds;
    }
    return;
  }
  if (!arc->csm_points) throw InputError(at, "add_csm_arc must come before the arc's nodes and stages");
  if (command == "add_csm_subnet") {
    if (!arc->csm_subnet_keep.empty()) throw InputError(at, "the CSM's sub-netlist is named twice");
    arc->csm_subnet_keep = split_words(options["-keep"]);
    if (arc->csm_subnet_keep.empty()) throw InputError(at, "-keep names no placement");
    arc->csm_subnet_where = at;
    return;
  }
  if (command == "add_csm_hold") {
    std::vector<std::string> nodes = split_words(options["-spice"]);
    if (nodes.empty()) throw InputError(at, "add_csm_hold names no SPICE node");
    for (const auto& node : nodes) {
      if (std::find(arc->csm_held.begin(), arc->csm_held.end(), node) != arc->csm_held.end())
        throw InputError(at, "SPICE node " + node + " is held twice");
      arc->csm_held.push_back(node);
    }
    return;
  }
  auto known = [&](const std::string& node) {
    if (node == "in" || node == "out") return true;
    for (const auto& spec : arc->csm_nodes)
      if (spec.name == node) return true;
    return false;
  };
  if (command == "add_csm_node" || command == "add_csm_input") {
    bool input = command == "add_csm_input";
    std::string name = input ? "in" : options["-name"];
    if (input && !arc->csm_input.spice.empty()) throw InputError(at, "the CSM's input is held twice");
    if (!input && (name.empty() || known(name)))
      throw InputError(at, "CSM node " + name + " is named twice or reserved");
    std::vector<std::string> rails = split_words(options["-rails"]);
    if (rails.size() != 2) throw InputError(at, "-rails takes the low and the high rail of the node's swing");
    for (const auto& rail : rails) check_rail(at, rail);
    std::vector<std::string> spice = split_words(options["-spice"]);
    if (spice.empty()) throw InputError(at, "CSM node " + name + " names no SPICE node");
    CsmNodeSpec spec{name, join(spice, " "), rails[0], rails[1], at, {}};
    if (has_off) {
      spec.off_rails = split_words(options["-off"]);
      if (spec.off_rails.size() != spice.size())
        throw InputError(at, "-off takes one rail for each of the " + std::to_string(spice.size()) + " SPICE nodes of " + name);
      for (const auto& rail : spec.off_rails) check_rail(at, rail);
    }
    if (input)
      arc->csm_input = spec;
    else
      arc->csm_nodes.push_back(spec);
    return;
  }
  CsmStageSpec stage{options["-node"], split_words(options["-fan_in"]), at};
  if (stage.node == "in" || !known(stage.node))
    throw InputError(at, "a CSM stage drives out or an internal node, not " + stage.node);
  if (stage.fan_in.empty() || stage.fan_in.size() > 2)
    throw InputError(at, "a CSM stage has one or two fan-in nodes");
  for (const auto& node : stage.fan_in)
    if (!known(node) || node == stage.node)
      throw InputError(at, "fan-in " + node + " is neither in, out nor another internal node");
  arc->csm_stages.push_back(stage);
}

std::vector<PinTie> Config::parse_ties(const Where& at, const std::string& text) const {
  auto words = split_words(text);
  if (words.empty() || words.size() % 2) throw InputError(at, "-tie takes pairs of PIN RAIL");
  std::vector<PinTie> ties;
  for (size_t i = 0; i < words.size(); i += 2) {
    check_rail(at, words[i + 1]);
    ties.push_back({words[i], words[i + 1]});
  }
  return ties;
}

void Config::check_rail(const Where& at, const std::string& rail) const {
  for (const auto& [name, condition] : conditions_)
    if (!condition.rail(rail)) throw InputError(at, "rail " + rail + " is not in operating condition " + name);
}

void Config::prepare_cell_netlist(const Where& at, Cell& cell, const std::vector<std::string>& args) {
  std::string kit;
  std::string model_file;
  std::string output;
  std::vector<std::string> models;
  if (args.size() % 2) throw InputError(at, "usage: prepare_netlist -kit PATH -model_file PATH -models {NAME ...} -output PATH");
  for (size_t i = 0; i < args.size(); i += 2) {
    if (args[i] == "-kit") kit = args[i + 1];
    else if (args[i] == "-model_file") model_file = args[i + 1];
    else if (args[i] == "-models") models = split_words(args[i + 1]);
    else if (args[i] == "-output") output = args[i + 1];
    else throw InputError(at, "prepare_netlist has no option " + args[i]);
  }
  if (kit.empty() || model_file.empty() || output.empty() || models.empty())
    throw InputError(at, "prepare_netlist needs -kit, -model_file, -models and -output");
  PreparedNetlist prepared = prepare_netlist(kit, cell.name, model_file, models, output);
  cell.netlist_path = prepared.path;
  cell.prepared_edits = prepared.edits.size();
  cell.kit_netlist = kit;
  cell.annotation = BackAnnotation();
}

void Config::finish_cell(Cell& cell) const {
  Where file{cell.inst_path, 0};
  if (cell.netlist_path.empty()) throw InputError(file, "no set_netlist");
  if (cell.kit_library.empty()) throw InputError(file, "no set_kit_library");
  if (cell.drive_resistance <= 0) throw InputError(file, "no set_drive_resistance");
  if (cell.arcs.empty()) throw InputError(file, "no add_arc");

  // A netlist still to be back-annotated keeps the prepared one's ports
  SubcktHeader header =
      read_subckt_header(cell.annotation.output.empty() ? cell.netlist_path : cell.annotation.prepared, cell.name);
  cell.subckt_ports = header.ports;
  cell.subckt_line = header.line;
  for (const auto& name : header.ports)
    if (!cell.port(name))
      throw InputError(header.file, header.line,
                       "port " + name + " of " + cell.name + " is not classified in " + cell.inst_path);
  for (auto& port : cell.ports) {
    bool listed = false;
    for (const auto& name : header.ports) listed = listed || name == port.name;
    if (!listed) throw InputError(port.where, "port " + port.name + " is not on the .subckt line");
    auto info = header.pininfo.find(port.name);
    if (info == header.pininfo.end()) continue;
    port.pininfo = info->second;
    char wanted = port.kind == PortClass::Input ? 'I' : port.kind == PortClass::Output ? 'O'
                : port.kind == PortClass::Inout ? 'B' : 0;
    if (wanted && wanted != port.pininfo)
      throw InputError(port.where, "port " + port.name + " is " + std::string(1, port.pininfo) +
                                       " in *.PININFO of " + header.file);
  }
  for (const auto& port : cell.ports) {
    if (port.named_related.power.empty()) continue;
    const Port* power = cell.port(port.named_related.power);
    const Port* ground = cell.port(port.named_related.ground);
    if (!power || power->kind != PortClass::Supply)
      throw InputError(port.where, "-related names " + port.named_related.power + ", which is no supply of " + cell.name);
    if (!ground || ground->kind != PortClass::Ground)
      throw InputError(port.where, "-related names " + port.named_related.ground + ", which is no ground of " + cell.name);
  }
  auto check_ties = [&](const std::vector<PinTie>& ties, const std::string& driven, const std::string& output,
                        const Where& at) {
    for (const auto& tie : ties) {
      const Port* port = cell.port(tie.pin);
      if (!port || !port->is_signal() || port->kind == PortClass::Output || tie.pin == driven || tie.pin == output)
        throw InputError(at, "-tie names " + tie.pin + ", which is not another input pin");
    }
    for (const auto& port : cell.ports) {
      if (port.kind != PortClass::Input || port.name == driven) continue;
      bool tied = false;
      for (const auto& tie : ties) tied = tied || tie.pin == port.name;
      if (!tied) throw InputError(at, "input pin " + port.name + " needs a -tie level here");
    }
  };
  for (const auto& request : cell.capacitance_requests) {
    const Port* port = cell.port(request.pin);
    if (!port || port->kind != PortClass::Input)
      throw InputError(request.where, request.pin + " is not an input pin");
    check_ties(request.ties, request.pin, "", request.where);
  }

  // Measured tie pins get a source of their own, so resistor ties stay out.
  for (auto& request : cell.tie_capacitance_requests) {
    if (request.pins.empty()) {
      for (const auto& port : cell.ports)
        if (port.kind == PortClass::Tie && port.tie_resistance == 0.0 && port.pininfo == 'I')
          request.pins.push_back(port.name);
      if (request.pins.empty()) throw InputError(request.where, "no source tie with *.PININFO I to measure");
    }
    for (size_t i = 0; i < request.pins.size(); ++i) {
      const std::string& name = request.pins[i];
      const Port* port = cell.port(name);
      if (!port) throw InputError(request.where, name + " is not a port of " + cell.name);
      if (port->kind != PortClass::Tie) throw InputError(request.where, name + " is not a tied pin");
      if (port->tie_resistance > 0)
        throw InputError(request.where, name + " is tied through a resistor, not a source");
      for (size_t j = 0; j < i; ++j)
        if (request.pins[j] == name) throw InputError(request.where, name + " is named twice");
    }
    check_ties(request.ties, "", "", request.where);
  }
  for (const auto& arc : cell.arcs) {
    const Port* from = cell.port(arc.from);
    const Port* to = cell.port(arc.to);
    if (!from || (from->kind != PortClass::Input && from->kind != PortClass::Inout))
      throw InputError(arc.where, arc.from + " is not an input pin");
    if (!to || (to->kind != PortClass::Output && to->kind != PortClass::Inout))
      throw InputError(arc.where, arc.to + " is not an output pin");
    if (!cell.functions.count(arc.to)) throw InputError(arc.where, arc.to + " has no add_function");
    check_ties(arc.ties, arc.from, arc.to, arc.where);
    for (const auto& pin : arc.when_pins) {
      bool held = false;
      for (const auto& tie : arc.ties) held = held || tie.pin == pin;
      const Port* port = cell.port(pin);
      if (!held && !(port && port->kind == PortClass::Tie))
        throw InputError(arc.where, "-when_pins names " + pin + ", which the arc neither holds nor the cell ties");
    }
  }
  for (auto& port : cell.ports) {
    if (!port.is_signal()) continue;
    PinType type = pin_type(port.pin_type);
    port.power_rail = type.logic_high_name;
    port.ground_rail = type.logic_low_name;
    for (const auto& [name, condition] : conditions_)
      for (const auto* rail : {&type.logic_high_name, &type.logic_low_name})
        if (!condition.rail(*rail))
          throw InputError(type.where, "rail " + *rail + " of pin type " + type.name +
                                           " is not in operating condition " + name);
  }
}

}  // namespace cupring
