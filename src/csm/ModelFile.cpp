// ============================================================
// ModelFile.cpp  CSM table file writer and reader
// ============================================================
#include "csm/ModelFile.h"

#include <cmath>
#include <set>
#include <stdexcept>
#include <vector>

#include <nlohmann/json.hpp>

#include "util/Text.h"

namespace cupring {

namespace {

using json = nlohmann::json;
using ordered_json = nlohmann::ordered_json;

const char* const kFormat = "cupring-csm 1";

[[noreturn]] void fail(const std::string& file, const std::string& field, const std::string& problem) {
  throw std::runtime_error(file + ": " + field + ": " + problem);
}

std::string item(const std::string& field, size_t index) { return field + "[" + std::to_string(index) + "]"; }

std::string quote(const std::string& text) { return "\"" + text + "\""; }

std::string counted(size_t count, const std::string& one, const std::string& many) {
  return std::to_string(count) + " " + (count == 1 ? one : many);
}

// ============================================================
// Checks shared by the writer and the reader
// ============================================================

class ModelCheck {
 public:
  ModelCheck(const std::string& file, const CsmModel& model) : file_(file), model_(model) {
    internal_.insert(model.internal_nodes.begin(), model.internal_nodes.end());
    nodes_ = internal_;
    nodes_.insert({"in", "out"});
  }

  void run() const {
    // Swings and thresholds
    for (const auto& [node, swing] : model_.swings) {
      std::string field = "swings." + node;
      if (swing.size() != 2)
        fail(file_, field, counted(swing.size(), "number", "numbers") + ", expected low and high");
      finite(swing[0], item(field, 0));
      finite(swing[1], item(field, 1));
      if (!(swing[0] < swing[1]))
        fail(file_, field,
             "low " + format_number(swing[0]) + " V is not below high " + format_number(swing[1]) + " V");
    }
    finite(model_.delay_level, "thresholds.delay_level");
    finite(model_.slew_low, "thresholds.slew_low");
    finite(model_.slew_high, "thresholds.slew_high");

    // Stages
    for (size_t s = 0; s < model_.stages.size(); ++s) stage(model_.stages[s], item("stages", s));
    charge(model_.input_charge, "input_charge");

    // Supplies
    std::set<std::string> rails;
    for (size_t k = 0; k < model_.supplies.size(); ++k) {
      const CsmSupply& supply = model_.supplies[k];
      std::string field = item("supplies", k);
      if (supply.rail.empty()) fail(file_, field + ".rail", "empty");
      if (!rails.insert(supply.rail).second) fail(file_, field + ".rail", quote(supply.rail) + " is listed twice");
      table(supply.current, field + ".current", "A");
      table(supply.charge, field + ".charge", "C");
    }

    // Latency
    if (!model_.latency_node.empty() && !internal_.count(model_.latency_node))
      fail(file_, "latency.node", quote(model_.latency_node) + " is not an internal node");
    finite(model_.latency_capacitance, "latency.capacitance");
    if (model_.latency_capacitance < 0.0)
      fail(file_, "latency.capacitance", "negative, " + format_number(model_.latency_capacitance) + " F");
  }

 private:
  void finite(double value, const std::string& field) const {
    if (!std::isfinite(value)) fail(file_, field, "not finite");
  }

  void known(const std::string& node, const std::string& field) const {
    if (!nodes_.count(node)) fail(file_, field, quote(node) + " is neither in, out nor an internal node");
  }

  void table(const CsmTable& table, const std::string& field, const std::string& unit) const {
    if (table.unit != unit) fail(file_, field + ".unit", quote(table.unit) + ", expected " + quote(unit));
    size_t count = table.axes.size();
    if (count < 1 || count > 3) fail(file_, field + ".axes", counted(count, "axis", "axes") + ", expected 1 to 3");
    if (table.grids.size() != count)
      fail(file_, field + ".grids",
           counted(table.grids.size(), "grid", "grids") + " for " + counted(count, "axis", "axes"));

    // Axes
    size_t points = 1;
    std::string sizes;
    for (size_t a = 0; a < count; ++a) {
      known(table.axes[a], item(field + ".axes", a));
      const std::vector<double>& grid = table.grids[a];
      std::string name = item(field + ".grids", a);
      if (grid.empty()) fail(file_, name, "empty");
      for (size_t i = 0; i < grid.size(); ++i) {
        finite(grid[i], item(name, i));
        if (i > 0 && !(grid[i] > grid[i - 1]))
          fail(file_, item(name, i),
               format_number(grid[i]) + " V does not rise above " + format_number(grid[i - 1]) + " V");
      }
      points *= grid.size();
      sizes += (a ? " x " : "") + std::to_string(grid.size());
    }

    // Values
    sizes += points == 1 ? " grid point" : " grid points";
    if (table.values.size() != points)
      fail(file_, field + ".values", counted(table.values.size(), "value", "values") + " for " + sizes);
    for (size_t i = 0; i < points; ++i) finite(table.values[i], item(field + ".values", i));
  }

  void charge(const CsmCharge& charge, const std::string& field) const {
    known(charge.terminal, field + ".terminal");
    table(charge.table, field + ".table", "C");
  }

  void stage(const CsmStage& stage, const std::string& field) const {
    if (stage.node != "out" && !internal_.count(stage.node))
      fail(file_, field + ".node", quote(stage.node) + " is neither out nor an internal node");
    if (stage.fan_in.size() > 2)
      fail(file_, field + ".fan_in", counted(stage.fan_in.size(), "node", "nodes") + ", at most 2");
    for (size_t i = 0; i < stage.fan_in.size(); ++i) known(stage.fan_in[i], item(field + ".fan_in", i));

    // Current over the node, then its fan-in
    table(stage.current, field + ".current", "A");
    std::vector<std::string> expected{stage.node};
    expected.insert(expected.end(), stage.fan_in.begin(), stage.fan_in.end());
    if (stage.current.axes != expected) {
      auto list = [](const std::vector<std::string>& nodes) {
        std::string text;
        for (const std::string& node : nodes) text += (text.empty() ? "" : ", ") + node;
        return "(" + text + ")";
      };
      fail(file_, field + ".current.axes", list(stage.current.axes) + " where " + list(expected) + " expected");
    }

    for (size_t c = 0; c < stage.charges.size(); ++c) charge(stage.charges[c], item(field + ".charges", c));
  }

  const std::string& file_;
  const CsmModel& model_;
  std::set<std::string> internal_;
  std::set<std::string> nodes_;
};

void check_generator(const std::string& generator, const std::string& file) {
  if (generator.empty()) fail(file, "generator", "empty");
}

// ============================================================
// Writer
// ============================================================

ordered_json table_json(const CsmTable& table) {
  ordered_json out;
  out["axes"] = table.axes;
  out["grids"] = table.grids;
  out["unit"] = table.unit;
  out["values"] = table.values;
  return out;
}

ordered_json charge_json(const CsmCharge& charge) {
  ordered_json out;
  out["terminal"] = charge.terminal;
  out["table"] = table_json(charge.table);
  return out;
}

// ============================================================
// Reader
// ============================================================

// Name of the value the parser is at, so that a number too large for a
// double (JSON has no infinity) is reported at its field
class ParsePath {
 public:
  bool step(json::parse_event_t event, const json& parsed) {
    switch (event) {
      case json::parse_event_t::object_start: frames_.push_back({false, 0, ""}); break;
      case json::parse_event_t::array_start: frames_.push_back({true, 0, ""}); break;
      case json::parse_event_t::key: frames_.back().key = parsed.get<std::string>(); break;
      case json::parse_event_t::object_end:
      case json::parse_event_t::array_end:
        frames_.pop_back();
        count();
        break;
      case json::parse_event_t::value: count(); break;
    }
    return true;
  }

  std::string name() const {
    std::string text;
    for (const Frame& frame : frames_) {
      if (frame.array)
        text = item(text, frame.count);
      else if (!frame.key.empty())
        text += (text.empty() ? "" : ".") + frame.key;
    }
    return text.empty() ? "top level" : text;
  }

 private:
  struct Frame {
    bool array;
    size_t count;  // elements done, so the index of the next one
    std::string key;
  };

  void count() {
    if (!frames_.empty() && frames_.back().array) ++frames_.back().count;
  }

  std::vector<Frame> frames_;
};

// One value of the parsed file and its field name
struct Field {
  const json& value;
  std::string name;
};

class Reader {
 public:
  explicit Reader(const std::string& file) : file_(file) {}

  Field member(const Field& object, const std::string& key) const {
    if (!object.value.is_object()) fail(file_, object.name.empty() ? "top level" : object.name, "expected an object");
    std::string name = object.name.empty() ? key : object.name + "." + key;
    auto found = object.value.find(key);
    if (found == object.value.end()) fail(file_, name, "missing");
    return {*found, name};
  }

  const json& array(const Field& field) const {
    if (!field.value.is_array()) fail(file_, field.name, "expected an array");
    return field.value;
  }

  Field element(const Field& field, size_t index) const { return {field.value[index], item(field.name, index)}; }

  std::string text(const Field& field) const {
    if (!field.value.is_string()) fail(file_, field.name, "expected a string");
    return field.value.get<std::string>();
  }

  double number(const Field& field) const {
    if (!field.value.is_number()) fail(file_, field.name, "expected a number");
    return field.value.get<double>();
  }

  std::vector<std::string> texts(const Field& field) const {
    std::vector<std::string> out;
    for (size_t i = 0; i < array(field).size(); ++i) out.push_back(text(element(field, i)));
    return out;
  }

  std::vector<double> numbers(const Field& field) const {
    std::vector<double> out;
    for (size_t i = 0; i < array(field).size(); ++i) out.push_back(number(element(field, i)));
    return out;
  }

  CsmTable table(const Field& field) const {
    CsmTable out;
    out.axes = texts(member(field, "axes"));
    Field grids = member(field, "grids");
    for (size_t i = 0; i < array(grids).size(); ++i) out.grids.push_back(numbers(element(grids, i)));
    out.unit = text(member(field, "unit"));
    out.values = numbers(member(field, "values"));
    return out;
  }

  CsmCharge charge(const Field& field) const {
    return {text(member(field, "terminal")), table(member(field, "table"))};
  }

  CsmStage stage(const Field& field) const {
    CsmStage out;
    out.node = text(member(field, "node"));
    out.fan_in = texts(member(field, "fan_in"));
    out.current = table(member(field, "current"));
    Field charges = member(field, "charges");
    for (size_t i = 0; i < array(charges).size(); ++i) out.charges.push_back(charge(element(charges, i)));
    return out;
  }

  CsmModel model(const Field& root) const {
    // Tag and names
    std::string format = text(member(root, "format"));
    if (format != kFormat) fail(file_, "format", quote(format) + ", expected " + quote(kFormat));
    check_generator(text(member(root, "generator")), file_);
    CsmModel out;
    out.cell = text(member(root, "cell"));
    out.arc = text(member(root, "arc"));
    out.corner = text(member(root, "corner"));

    // Swings and thresholds
    Field swings = member(root, "swings");
    if (!swings.value.is_object()) fail(file_, swings.name, "expected an object");
    for (const auto& entry : swings.value.items())
      out.swings[entry.key()] = numbers({entry.value(), "swings." + entry.key()});
    Field thresholds = member(root, "thresholds");
    out.delay_level = number(member(thresholds, "delay_level"));
    out.slew_low = number(member(thresholds, "slew_low"));
    out.slew_high = number(member(thresholds, "slew_high"));

    // Network
    out.internal_nodes = texts(member(root, "internal_nodes"));
    Field stages = member(root, "stages");
    for (size_t i = 0; i < array(stages).size(); ++i) out.stages.push_back(stage(element(stages, i)));
    out.input_charge = charge(member(root, "input_charge"));
    Field latency = member(root, "latency");
    out.latency_node = text(member(latency, "node"));
    out.latency_capacitance = number(member(latency, "capacitance"));

    // Provenance
    out.charges_held = texts(member(root, "charges_held"));
    Field supplies = member(root, "supplies");
    for (size_t i = 0; i < array(supplies).size(); ++i) {
      Field one = element(supplies, i);
      out.supplies.push_back({text(member(one, "rail")), table(member(one, "current")), table(member(one, "charge"))});
    }
    Field hashes = member(root, "deck_hashes");
    if (!hashes.value.is_object()) fail(file_, hashes.name, "expected an object");
    for (const auto& entry : hashes.value.items())
      out.deck_hashes[entry.key()] = text({entry.value(), "deck_hashes." + entry.key()});
    return out;
  }

 private:
  const std::string& file_;
};

}  // namespace

void check_csm_model(const CsmModel& model, const std::string& source) { ModelCheck(source, model).run(); }

// ============================================================
// Entry points
// ============================================================

void write_csm_model(const CsmModel& model, const std::string& path, const std::string& generator) {
  check_generator(generator, path);
  ModelCheck(path, model).run();

  ordered_json out;
  out["format"] = kFormat;
  out["generator"] = generator;
  out["cell"] = model.cell;
  out["arc"] = model.arc;
  out["corner"] = model.corner;
  out["swings"] = ordered_json::object();
  for (const auto& [node, swing] : model.swings) out["swings"][node] = swing;
  out["thresholds"]["delay_level"] = model.delay_level;
  out["thresholds"]["slew_low"] = model.slew_low;
  out["thresholds"]["slew_high"] = model.slew_high;
  out["internal_nodes"] = model.internal_nodes;

  out["stages"] = ordered_json::array();
  for (const CsmStage& stage : model.stages) {
    ordered_json one;
    one["node"] = stage.node;
    one["fan_in"] = stage.fan_in;
    one["current"] = table_json(stage.current);
    one["charges"] = ordered_json::array();
    for (const CsmCharge& charge : stage.charges) one["charges"].push_back(charge_json(charge));
    out["stages"].push_back(one);
  }
  out["input_charge"] = charge_json(model.input_charge);
  out["latency"]["node"] = model.latency_node;
  out["latency"]["capacitance"] = model.latency_capacitance;
  out["charges_held"] = model.charges_held;
  out["supplies"] = ordered_json::array();
  for (const CsmSupply& supply : model.supplies) {
    ordered_json one;
    one["rail"] = supply.rail;
    one["current"] = table_json(supply.current);
    one["charge"] = table_json(supply.charge);
    out["supplies"].push_back(one);
  }
  out["deck_hashes"] = ordered_json::object();
  for (const auto& [key, hash] : model.deck_hashes) out["deck_hashes"][key] = hash;

  // Doubles are dumped in their shortest form that reads back exactly
  write_file(path, out.dump(2) + "\n");
}

CsmModel read_csm_model(const std::string& path) {
  std::string text = read_file(path);

  json root;
  ParsePath where;
  try {
    root = json::parse(text, [&where](int, json::parse_event_t event, json& parsed) {
      return where.step(event, parsed);
    });
  } catch (const json::out_of_range& error) {
    // 406 is the number overflow
    if (error.id != 406) throw std::runtime_error(path + ": not JSON, " + error.what());
    fail(path, where.name(), "not finite");
  } catch (const json::parse_error& error) {
    throw std::runtime_error(path + ": not JSON, " + error.what());
  }

  Reader reader(path);
  CsmModel model = reader.model({root, ""});
  ModelCheck(path, model).run();
  return model;
}

}  // namespace cupring
