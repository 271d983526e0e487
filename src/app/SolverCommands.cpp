// ============================================================
// SolverCommands.cpp  Tcl command that runs a solver case
// ============================================================
#include "app/SolverCommands.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "app/TclCommand.h"
#include "csm/ModelFile.h"
#include "solver/Solver.h"
#include "util/Text.h"
#include "waveform/Crossing.h"

namespace fs = std::filesystem;

namespace cupring {

namespace {

const char* const kUsage =
    "solve_circuit NAME -elements LIST -step SECONDS -stop SECONDS ?-method trapezoidal|backward_euler? "
    "?-initial {NODE VOLTS ...}? ?-measures LIST? ?-swings {NODE {LOW HIGH} ...}? "
    "?-thresholds {DELAY LOW HIGH}? ?-derate FACTOR? ?-waveforms build/PATH?";

std::vector<std::string> words_of(Tcl_Interp* interp, Tcl_Obj* list, const std::string& what) {
  int count = 0;
  Tcl_Obj** items = nullptr;
  if (Tcl_ListObjGetElements(interp, list, &count, &items) != TCL_OK)
    throw std::runtime_error(what + " is not a Tcl list");
  std::vector<std::string> words;
  for (int i = 0; i < count; ++i) words.push_back(Tcl_GetString(items[i]));
  return words;
}

std::vector<std::string> words_of(Tcl_Interp* interp, const std::string& text, const std::string& what) {
  Tcl_Obj* list = Tcl_NewStringObj(text.c_str(), -1);
  Tcl_IncrRefCount(list);
  try {
    std::vector<std::string> words = words_of(interp, list, what);
    Tcl_DecrRefCount(list);
    return words;
  } catch (...) {
    Tcl_DecrRefCount(list);
    throw;
  }
}

double number_of(const std::string& text, const std::string& what) {
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value))
    throw std::runtime_error(what + ": " + text + " is not a number");
  return value;
}

bool edge_of(const std::string& text, const std::string& what) {
  if (text == "rise") return true;
  if (text == "fall") return false;
  throw std::runtime_error(what + ": edge " + text + ", expected rise or fall");
}

// Swing and thresholds of measured nodes, from the CSM pins they sit on
// unless given
struct Levels {
  std::map<std::string, std::vector<double>> swings;
  bool thresholds_given = false;
  double delay_level = 0.0, slew_low = 0.0, slew_high = 0.0, derate = 1.0;

  const std::vector<double>& swing(const std::string& node) const {
    auto found = swings.find(node);
    if (found == swings.end()) throw std::runtime_error("no swing for " + node + ": give it in -swings");
    return found->second;
  }
};

// ------------------------------------------------------------
// solve_circuit
// ------------------------------------------------------------
void solve_circuit(Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  if (objc < 2 || objc % 2 != 0) throw std::runtime_error(std::string("usage: ") + kUsage);
  std::string name = Tcl_GetString(objv[1]);
  std::map<std::string, Tcl_Obj*> options;
  for (int i = 2; i < objc; i += 2) {
    std::string option = Tcl_GetString(objv[i]);
    static const std::vector<std::string> known{"-elements", "-step",       "-stop",   "-method",
                                                "-initial",  "-measures",   "-swings", "-thresholds",
                                                "-derate",   "-waveforms"};
    if (std::find(known.begin(), known.end(), option) == known.end())
      throw std::runtime_error("solve_circuit " + name + ": unknown option " + option + "; usage: " + kUsage);
    options[option] = objv[i + 1];
  }
  for (const char* required : {"-elements", "-step", "-stop"})
    if (!options.count(required))
      throw std::runtime_error("solve_circuit " + name + ": missing " + required + "; usage: " + kUsage);
  auto text = [&](const std::string& option) { return std::string(Tcl_GetString(options.at(option))); };
  std::string where = "solve_circuit " + name;

  // Elements
  Circuit circuit;
  Levels levels;
  std::vector<std::string> elements = words_of(interp, options.at("-elements"), where + " -elements");
  for (size_t e = 0; e < elements.size(); ++e) {
    std::vector<std::string> words = words_of(interp, elements[e], where + " element " + std::to_string(e + 1));
    std::string what = where + " element " + std::to_string(e + 1) + " {" + elements[e] + "}";
    if (words.empty()) throw std::runtime_error(what + ": empty");
    const std::string& kind = words[0];
    try {
      if ((kind == "resistor" || kind == "capacitor") && words.size() == 4) {
        double value = number_of(words[3], what);
        if (kind == "resistor")
          circuit.resistor(words[1], words[2], value);
        else
          circuit.capacitor(words[1], words[2], value);
      } else if (kind == "source" && words.size() == 3) {
        std::vector<std::string> points = words_of(interp, words[2], what);
        if (points.empty() || points.size() % 2) throw std::runtime_error("expected time and volts pairs");
        SourceWave wave;
        for (size_t p = 0; p < points.size(); p += 2) {
          wave.times.push_back(number_of(points[p], what));
          wave.volts.push_back(number_of(points[p + 1], what));
        }
        circuit.source(words[1], wave);
      } else if (kind == "csm" && words.size() == 4) {
        CsmModel model = read_csm_model(words[2]);
        std::vector<std::string> pairs = words_of(interp, words[3], what);
        if (pairs.size() % 2) throw std::runtime_error("expected pin and node pairs");
        std::map<std::string, std::string> pins;
        for (size_t p = 0; p < pairs.size(); p += 2) pins[pairs[p]] = pairs[p + 1];
        circuit.csm(words[1], model, pins);
        for (const auto& [pin, node] : pins)
          if (model.swings.count(pin) && !levels.swings.count(node)) levels.swings[node] = model.swings.at(pin);
        if (!levels.thresholds_given) {
          levels.delay_level = model.delay_level;
          levels.slew_low = model.slew_low;
          levels.slew_high = model.slew_high;
          levels.thresholds_given = true;
        }
      } else {
        throw std::runtime_error("expected resistor A B OHMS, capacitor A B FARADS, source NODE {T V ...} or "
                                 "csm NAME MODEL_FILE {in NODE out NODE}");
      }
    } catch (const std::invalid_argument& error) {
      throw std::runtime_error(what + ": " + error.what());
    } catch (const std::runtime_error& error) {
      std::string message = error.what();
      if (message.rfind(what, 0) == 0) throw;
      throw std::runtime_error(what + ": " + message);
    }
  }

  // Run settings
  SolverOptions settings;
  settings.step = number_of(text("-step"), where + " -step");
  settings.stop = number_of(text("-stop"), where + " -stop");
  if (options.count("-method")) {
    std::string method = text("-method");
    if (method == "trapezoidal")
      settings.method = Integration::trapezoidal;
    else if (method == "backward_euler")
      settings.method = Integration::backward_euler;
    else
      throw std::runtime_error(where + ": method " + method + ", expected trapezoidal or backward_euler");
  }
  if (options.count("-initial")) {
    std::vector<std::string> pairs = words_of(interp, options.at("-initial"), where + " -initial");
    if (pairs.size() % 2) throw std::runtime_error(where + " -initial: expected node and volts pairs");
    for (size_t p = 0; p < pairs.size(); p += 2)
      settings.initial[pairs[p]] = number_of(pairs[p + 1], where + " -initial");
  }
  if (options.count("-swings")) {
    std::vector<std::string> pairs = words_of(interp, options.at("-swings"), where + " -swings");
    if (pairs.size() % 2) throw std::runtime_error(where + " -swings: expected node and {low high} pairs");
    for (size_t p = 0; p < pairs.size(); p += 2) {
      std::vector<std::string> ends = words_of(interp, pairs[p + 1], where + " -swings");
      if (ends.size() != 2) throw std::runtime_error(where + " -swings: " + pairs[p] + " needs low and high");
      levels.swings[pairs[p]] = {number_of(ends[0], where + " -swings"), number_of(ends[1], where + " -swings")};
    }
  }
  if (options.count("-thresholds")) {
    std::vector<std::string> values = words_of(interp, options.at("-thresholds"), where + " -thresholds");
    if (values.size() != 3) throw std::runtime_error(where + " -thresholds: expected delay, low and high levels");
    levels.delay_level = number_of(values[0], where + " -thresholds");
    levels.slew_low = number_of(values[1], where + " -thresholds");
    levels.slew_high = number_of(values[2], where + " -thresholds");
    levels.thresholds_given = true;
  }
  if (options.count("-derate")) levels.derate = number_of(text("-derate"), where + " -derate");
  std::string waveforms_path;
  if (options.count("-waveforms")) {
    waveforms_path = text("-waveforms");
    fs::path normal = fs::path(waveforms_path).lexically_normal();
    if (normal.is_absolute() || normal.begin() == normal.end() || *normal.begin() != "build")
      throw std::runtime_error(where + ": waveforms go under build/, not " + waveforms_path);
  }

  // Run
  auto start = std::chrono::steady_clock::now();
  Waveforms waves;
  try {
    waves = simulate(circuit, settings);
  } catch (const std::exception& error) {
    throw std::runtime_error(where + ": " + error.what());
  }
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << where << ": " << waves.times.size() - 1 << " steps, " << waves.newton_iterations
            << " Newton iterations, " << waves.halved_steps << " halved steps, " << waves.operating_steps
            << " pseudo-transient steps to the operating point, " << format_number(seconds) << " s\n"
            << std::flush;

  // Measures by the crossing rule
  std::map<std::string, std::string> figures;
  if (options.count("-measures")) {
    if (!levels.thresholds_given) throw std::runtime_error(where + ": measures need -thresholds or a CSM");
    for (const std::string& item : words_of(interp, options.at("-measures"), where + " -measures")) {
      std::vector<std::string> words = words_of(interp, item, where + " -measures");
      std::string what = where + " measure {" + item + "}";
      auto volts = [&](const std::string& node) -> const std::vector<double>& {
        auto found = waves.volts.find(node);
        if (found == waves.volts.end()) throw std::runtime_error(what + ": no node " + node);
        return found->second;
      };
      double value = 0.0;
      try {
        if (words.size() == 6 && words[0] == "delay") {
          const std::vector<double>& in_swing = levels.swing(words[2]);
          const std::vector<double>& out_swing = levels.swing(words[4]);
          value = measured_delay(waves.times, volts(words[2]), in_swing[0], in_swing[1], edge_of(words[3], what),
                                 volts(words[4]), out_swing[0], out_swing[1], edge_of(words[5], what),
                                 levels.delay_level);
        } else if (words.size() == 4 && words[0] == "slew") {
          const std::vector<double>& swing = levels.swing(words[2]);
          value = measured_slew(waves.times, volts(words[2]), swing[0], swing[1], levels.slew_low,
                                levels.slew_high, levels.derate, edge_of(words[3], what));
        } else {
          throw std::runtime_error("expected delay NAME FROM rise|fall TO rise|fall or slew NAME NODE rise|fall");
        }
      } catch (const std::runtime_error& error) {
        std::string message = error.what();
        if (message.rfind(what, 0) == 0) throw;
        throw std::runtime_error(what + ": " + message);
      }
      if (figures.count(words[1])) throw std::runtime_error(what + ": second measure named " + words[1]);
      figures[words[1]] = format_number(value);
      std::cout << "  " << words[1] << " = " << format_number(value) << "\n" << std::flush;
    }
  }

  // Waveforms, every node
  if (!waveforms_path.empty()) {
    fs::create_directories(fs::path(waveforms_path).parent_path());
    std::ofstream file(waveforms_path);
    if (!file) throw std::runtime_error(where + ": cannot write " + waveforms_path);
    file << "time";
    for (const auto& [node, values] : waves.volts) file << "," << node;
    file << "\n";
    for (size_t k = 0; k < waves.times.size(); ++k) {
      file << format_number(waves.times[k]);
      for (const auto& [node, values] : waves.volts) file << "," << format_number(values[k]);
      file << "\n";
    }
    if (!file) throw std::runtime_error(where + ": cannot write " + waveforms_path);
  }

  figures["seconds"] = format_number(seconds);
  figures["steps"] = std::to_string(waves.times.size() - 1);
  figures["newton_iterations"] = std::to_string(waves.newton_iterations);
  figures["halved_steps"] = std::to_string(waves.halved_steps);
  figures["operating_steps"] = std::to_string(waves.operating_steps);
  for (const auto& [node, charge] : waves.source_charge) figures["charge_" + node] = format_number(charge);
  Tcl_Obj* dict = Tcl_NewDictObj();
  for (const auto& [key, value] : figures)
    Tcl_DictObjPut(interp, dict, Tcl_NewStringObj(key.c_str(), -1), Tcl_NewStringObj(value.c_str(), -1));
  Tcl_SetObjResult(interp, dict);
}

// ------------------------------------------------------------
// csm_model
// ------------------------------------------------------------
void csm_model(Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  if (objc != 2) throw std::runtime_error("usage: csm_model FILE");
  CsmModel model = read_csm_model(Tcl_GetString(objv[1]));
  auto put = [&](Tcl_Obj* dict, const std::string& key, Tcl_Obj* value) {
    Tcl_DictObjPut(interp, dict, Tcl_NewStringObj(key.c_str(), -1), value);
  };
  auto text = [](const std::string& value) { return Tcl_NewStringObj(value.c_str(), -1); };
  Tcl_Obj* swings = Tcl_NewDictObj();
  for (const auto& [node, ends] : model.swings)
    put(swings, node, text(format_number(ends[0]) + " " + format_number(ends[1])));
  Tcl_Obj* internal = Tcl_NewListObj(0, nullptr);
  for (const std::string& node : model.internal_nodes) Tcl_ListObjAppendElement(interp, internal, text(node));
  Tcl_Obj* dict = Tcl_NewDictObj();
  put(dict, "cell", text(model.cell));
  put(dict, "arc", text(model.arc));
  put(dict, "corner", text(model.corner));
  put(dict, "swings", swings);
  put(dict, "delay_level", text(format_number(model.delay_level)));
  put(dict, "slew_low", text(format_number(model.slew_low)));
  put(dict, "slew_high", text(format_number(model.slew_high)));
  put(dict, "internal_nodes", internal);
  put(dict, "stages", text(std::to_string(model.stages.size())));
  Tcl_SetObjResult(interp, dict);
}

}  // namespace

void register_solver_commands(Tcl_Interp* interp) {
  register_tcl_command(interp, "solve_circuit", solve_circuit);
  register_tcl_command(interp, "csm_model", csm_model);
}

}  // namespace cupring
