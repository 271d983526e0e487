// ============================================================
// Driver.cpp  Input waveforms of the driver modes
// ============================================================
#include "waveform/Driver.h"

#include <cmath>
#include <sstream>
#include <stdexcept>

#include "waveform/Crossing.h"

namespace cupring {

double pwl_ramp_time(double slew, double slew_derate, double low_threshold, double high_threshold) {
  if (!(slew > 0) || !(slew_derate > 0) || !(high_threshold > low_threshold))
    throw std::invalid_argument("ramp needs a positive slew and derate and low below high");
  return slew * slew_derate / (high_threshold - low_threshold);
}

EdgeShape edge_shape(const std::vector<double>& pairs, bool rising, const std::string& what) {
  auto fail = [&](const std::string& why) { throw std::runtime_error(what + ": " + why); };
  if (pairs.size() % 2) fail("an odd count of values, not time and level pairs");
  if (pairs.size() < 4) fail("fewer than two time and level pairs");

  EdgeShape shape;
  for (size_t i = 0; i < pairs.size(); i += 2) {
    double time = pairs[i];
    double level = pairs[i + 1];
    if (!std::isfinite(time) || !std::isfinite(level) || time < 0 || time > 1 || level < 0 || level > 1)
      fail("value outside 0..1 at pair " + std::to_string(i / 2 + 1));
    if (!shape.times.empty() && !(time > shape.times.back()))
      fail("time does not move forward at pair " + std::to_string(i / 2 + 1));
    shape.times.push_back(time);
    shape.levels.push_back(level);
  }
  if (shape.times.front() != 0.0 || shape.times.back() != 1.0) fail("time must run from 0 to 1");
  double start = rising ? 0.0 : 1.0;
  if (shape.levels.front() != start || shape.levels.back() != 1.0 - start)
    fail(std::string("a ") + (rising ? "rise" : "fall") + " must start at " + (rising ? "0 and end at 1" : "1 and end at 0"));
  return shape;
}

EdgeShape scaled_edge(const EdgeShape& shape, bool rising, double slew, double slew_derate, double low_threshold,
                      double high_threshold) {
  if (!(slew > 0) || !(slew_derate > 0)) throw std::invalid_argument("edge needs a positive slew and derate");

  // Threshold time of the normalised shape by the crossing rule
  double normalised = measured_slew(shape.times, shape.levels, 0.0, 1.0, low_threshold, high_threshold, 1.0, rising);
  if (!(normalised > 0)) throw std::runtime_error("edge crosses its thresholds at one time");
  double span = slew * slew_derate / normalised;

  EdgeShape scaled = shape;
  for (double& time : scaled.times) time *= span;
  return scaled;
}

std::map<double, std::vector<double>> perslew_lists(const std::vector<std::string>& words, const std::string& what) {
  if (words.size() % 2) throw std::runtime_error(what + ": expected slew and list pairs");
  std::map<double, std::vector<double>> lists;
  for (size_t i = 0; i < words.size(); i += 2) {
    std::istringstream slew_text(words[i]);
    double slew = 0.0;
    std::string rest;
    if (!(slew_text >> slew) || (slew_text >> rest) || !(slew > 0))
      throw std::runtime_error(what + ": slew '" + words[i] + "' is no positive number");
    std::istringstream pair_text(words[i + 1]);
    std::vector<double> pairs;
    std::string word;
    while (pair_text >> word) {
      char* end = nullptr;
      double value = std::strtod(word.c_str(), &end);
      if (end == word.c_str() || *end) throw std::runtime_error(what + ": '" + word + "' is no number");
      pairs.push_back(value);
    }
    if (!lists.emplace(slew, pairs).second) throw std::runtime_error(what + ": slew " + words[i] + " is given twice");
  }
  return lists;
}

const std::vector<double>* perslew_list(const std::map<double, std::vector<double>>& lists, double slew) {
  for (const auto& [listed, pairs] : lists)
    if (std::fabs(listed - slew) <= 1e-9 * slew) return &pairs;
  return nullptr;
}

}  // namespace cupring
