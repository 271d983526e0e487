// ============================================================
// Crossing.cpp  Level crossings of a sampled waveform
// ============================================================
#include "waveform/Crossing.h"

#include <stdexcept>

namespace cupring {

bool crossing_time(const std::vector<double>& times, const std::vector<double>& values, double level,
                   bool rising, int occurrence, double& time) {
  if (times.size() != values.size()) throw std::invalid_argument("times and values differ in length");
  int seen = 0;
  for (size_t i = 1; i < values.size(); ++i) {
    double a = values[i - 1];
    double b = values[i];
    bool crosses = rising ? (a < level && b >= level) : (a > level && b <= level);
    if (!crosses || ++seen < occurrence) continue;
    time = times[i - 1] + (level - a) / (b - a) * (times[i] - times[i - 1]);
    return true;
  }
  return false;
}

double measured_slew(const std::vector<double>& times, const std::vector<double>& values, double low, double high,
                     double low_threshold, double high_threshold, double derate, bool rising) {
  double at_low = low + low_threshold * (high - low);
  double at_high = low + high_threshold * (high - low);
  double first = 0.0, second = 0.0;
  bool found = rising ? crossing_time(times, values, at_low, true, 1, first) &&
                            crossing_time(times, values, at_high, true, 1, second)
                      : crossing_time(times, values, at_high, false, 1, first) &&
                            crossing_time(times, values, at_low, false, 1, second);
  if (!found) throw std::runtime_error("waveform does not cross both slew thresholds");
  return (second - first) / derate;
}

double measured_delay(const std::vector<double>& times, const std::vector<double>& input, double in_low,
                      double in_high, bool in_rising, const std::vector<double>& output, double out_low,
                      double out_high, bool out_rising, double level) {
  double start = 0.0, end = 0.0;
  if (!crossing_time(times, input, in_low + level * (in_high - in_low), in_rising, 1, start))
    throw std::runtime_error("input does not cross its delay level");
  if (!crossing_time(times, output, out_low + level * (out_high - out_low), out_rising, 1, end))
    throw std::runtime_error("output does not cross its delay level");
  return end - start;
}

}  // namespace cupring
