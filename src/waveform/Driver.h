// ============================================================
// Driver.h  Input waveforms of the driver modes
// ============================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace cupring {

// Full 0 % to 100 % time of a straight ramp whose low-to-high threshold time,
// divided by the slew derate, is the requested slew.
double pwl_ramp_time(double slew, double slew_derate, double low_threshold, double high_threshold);

// Normalised edge of a custom driver: times and levels from 0 to 1.
struct EdgeShape {
  std::vector<double> times;
  std::vector<double> levels;
};

// Shape of a `driver_pwl_rise` or `driver_pwl_fall` list of time and level
// pairs. Throws std::runtime_error naming `what` for an odd count, fewer than
// two pairs, a value outside 0..1, time that does not move forward, time that
// does not run from 0 to 1, or ends that are not the edge's levels.
EdgeShape edge_shape(const std::vector<double>& pairs, bool rising, const std::string& what);

// Edge in seconds and fractions of the swing, scaled in time so that its
// low-to-high threshold time by the crossing rule, divided by the derate, is
// the requested slew.
EdgeShape scaled_edge(const EdgeShape& shape, bool rising, double slew, double slew_derate, double low_threshold,
                      double high_threshold);

// Shapes of a custom_perslew list {slew pairs slew pairs ...}, keyed by slew
// in seconds.
std::map<double, std::vector<double>> perslew_lists(const std::vector<std::string>& words, const std::string& what);

// The list of `slew` within a part in 1e9, or nullptr
const std::vector<double>* perslew_list(const std::map<double, std::vector<double>>& lists, double slew);

}  // namespace cupring
