// ============================================================
// Driver.cpp  Input waveforms of the driver modes
// ============================================================
#include "waveform/Driver.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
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

// Active driver
// ============================================================
std::string picoseconds(double seconds) {
  std::ostringstream text;
  text << std::setprecision(6) << seconds * 1e12 << " ps";
  return text.str();
}

void check_floor(const std::vector<double>& slews, double floor_rise, double floor_fall, const std::string& what) {
  if (!(floor_rise > 0) || !(floor_fall > 0)) throw std::runtime_error(what + ": the driver's floor is not positive");
  for (size_t i = 0; i < slews.size(); ++i) {
    for (bool rising : {true, false}) {
      double floor = rising ? floor_rise : floor_fall;
      if (slews[i] < floor)
        throw std::runtime_error(what + ": slew point " + std::to_string(i + 1) + " (" + picoseconds(slews[i]) +
                                 ") lies below the driver's " + (rising ? "rise" : "fall") + " floor of " +
                                 picoseconds(floor) + " with the pin attached");
    }
  }
}

void check_driver_swing(double swing, double driver_volts, const std::string& what) {
  if (!(driver_volts > 0)) throw std::runtime_error(what + ": the driver's supply is not positive");
  if (std::fabs(swing - driver_volts) > 1e-6 * driver_volts) {
    std::ostringstream text;
    text << what << ": the pin swings " << swing << " V but the driver's supply is " << driver_volts
         << " V, so an active mode cannot drive it";
    throw std::runtime_error(text.str());
  }
}

double next_cap(std::vector<SlewTrial> trials, double target) {
  std::sort(trials.begin(), trials.end(), [](const SlewTrial& a, const SlewTrial& b) { return a.cap < b.cap; });
  trials.erase(std::unique(trials.begin(), trials.end(),
                           [](const SlewTrial& a, const SlewTrial& b) { return a.cap == b.cap; }),
               trials.end());
  if (trials.size() < 2 || trials.front().cap == trials.back().cap)
    throw std::runtime_error("sizing needs two trials of different capacitors");
  for (size_t i = 1; i < trials.size(); ++i)
    if (!(trials[i].slew > trials[i - 1].slew) && trials[i].cap > trials[i - 1].cap)
      throw std::runtime_error("the slew does not grow with the driver's capacitor");
  if (target < trials.front().slew) throw std::runtime_error("target slew " + picoseconds(target) + " lies below every trial");

  // Tightest bracket
  for (size_t i = 1; i < trials.size(); ++i) {
    const SlewTrial& low = trials[i - 1];
    const SlewTrial& high = trials[i];
    if (target >= low.slew && target <= high.slew)
      return low.cap + (target - low.slew) * (high.cap - low.cap) / (high.slew - low.slew);
  }

  // Above every trial
  const SlewTrial& low = trials[trials.size() - 2];
  const SlewTrial& high = trials.back();
  double cap = high.cap + (target - high.slew) * (high.cap - low.cap) / (high.slew - low.slew);
  return std::min(cap, 10.0 * high.cap);
}

const SlewTrial* sized_trial(const std::vector<SlewTrial>& trials, double target) {
  const SlewTrial* best = nullptr;
  for (const auto& trial : trials)
    if (!best || std::fabs(trial.slew - target) < std::fabs(best->slew - target)) best = &trial;
  if (best && std::fabs(best->slew - target) <= kSizingShare * target) return best;
  return nullptr;
}

void check_recording_ends(const std::vector<double>& values, double low, double high, bool rising,
                          const std::string& what) {
  if (values.size() < 2 || !(high > low)) throw std::runtime_error(what + ": no recorded edge");
  double first = (values.front() - low) / (high - low);
  double last = (values.back() - low) / (high - low);
  double start = rising ? 0.0 : 1.0;
  if (!(std::fabs(first - start) <= kRecordingEnds) || !(std::fabs(last - (1.0 - start)) <= kRecordingEnds))
    throw std::runtime_error(what + ": the edge does not start and settle within its window");
}

void check_replay_slew(double measured, double requested, const std::string& what) {
  if (!(requested > 0) || !std::isfinite(measured)) throw std::runtime_error(what + ": no slew to compare");
  double share = measured / requested - 1.0;
  if (std::fabs(share) > kReplayShare) {
    std::ostringstream text;
    text << what << ": slew " << picoseconds(measured) << " against the requested " << picoseconds(requested) << " (" << std::showpos
         << std::setprecision(3) << share * 100.0 << " %), beyond the " << std::noshowpos << kReplayShare * 100.0
         << " % allowed";
    throw std::runtime_error(text.str());
  }
}

}  // namespace cupring
