// ============================================================
// Crossing.h  Level crossings of a sampled waveform
// ============================================================
#pragma once

#include <vector>

namespace cupring {

// Time at which `values` crosses `level` in the given sense for the n-th
// time (n from 1), by linear interpolation between the two samples that
// bracket it. Returns false when there is no such crossing.
bool crossing_time(const std::vector<double>& times, const std::vector<double>& values, double level,
                   bool rising, int occurrence, double& time);

// Slew of the first edge in the given sense: the time between its low and
// high threshold crossings (fractions of `low` to `high` volts), divided by
// the derate. Throws std::runtime_error when either crossing is missing.
double measured_slew(const std::vector<double>& times, const std::vector<double>& values, double low, double high,
                     double low_threshold, double high_threshold, double derate, bool rising);

// Delay from the input's first crossing of its delay level in its sense to
// the output's, each level a fraction of its own swing. Throws
// std::runtime_error naming the waveform that does not cross.
double measured_delay(const std::vector<double>& times, const std::vector<double>& input, double in_low,
                      double in_high, bool in_rising, const std::vector<double>& output, double out_low,
                      double out_high, bool out_rising, double level);

}  // namespace cupring
