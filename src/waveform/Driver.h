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

// "36.981 ps", for messages and logs
std::string picoseconds(double seconds);

// Active driver limits
constexpr double kSizingShare = 0.005;  // a sized driver's slew within this share of the request
constexpr double kReplayShare = 0.02;   // a recorded edge's slew within this share of the request
constexpr int kSizingRounds = 8;        // sizing decks before a slew is given up
constexpr double kRecordingEnds = 0.01; // a recording's ends within this share of the swing of its levels

// A slew point below the driver's floor on either edge is an error naming the
// point, the edge and the floor; a point on the floor is sized with no
// capacitor. Throws std::runtime_error prefixed by `what`.
void check_floor(const std::vector<double>& slews, double floor_rise, double floor_fall, const std::string& what);

// The active modes drive only a pin whose swing is the driver's supply,
// within a part in 1e6. Throws std::runtime_error prefixed by `what`.
void check_driver_swing(double swing, double driver_volts, const std::string& what);

// One sizing trial of one edge: the capacitor and the slew it gave
struct SlewTrial {
  double cap = 0.0;   // farads
  double slew = 0.0;  // seconds
};

// Capacitor for the next trial towards `target`: inside the tightest
// bracket of the trials by the line through its ends, above every trial by
// the line through the two largest capacitors (at most ten times the
// largest). Needs two trials of different capacitors; throws
// std::runtime_error for a target below every trial or a slew that does
// not grow with the capacitor.
double next_cap(std::vector<SlewTrial> trials, double target);

// The trial whose slew is nearest the target, when within kSizingShare of
// it, else nullptr.
const SlewTrial* sized_trial(const std::vector<SlewTrial>& trials, double target);

// A recording must start and end within kRecordingEnds of the swing of its
// edge's levels. Throws std::runtime_error naming `what`.
void check_recording_ends(const std::vector<double>& values, double low, double high, bool rising,
                          const std::string& what);

// A recorded or replayed edge's slew must lie within kReplayShare of the
// request. Throws std::runtime_error naming `what`, both slews and the
// difference.
void check_replay_slew(double measured, double requested, const std::string& what);

}  // namespace cupring
