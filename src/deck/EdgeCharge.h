// ============================================================
// EdgeCharge.h  Input charge of one edge, less steady current
// ============================================================
#pragma once

#include <string>

namespace cupring {

// Times of one charge window, in seconds
struct EdgeWindow {
  double begin = 0.0;
  double ramp_start = 0.0;
  double ramp = 0.0;  // 0 to 100 % of the edge
  double end = 0.0;
};

// Readings of the driving source's branch current over the window. The
// steady currents come from a DC sweep of the source to each level.
struct EdgeReadings {
  double charge_begin = 0.0;  // running integral of the branch current, coulombs
  double charge_late = 0.0;
  double charge_end = 0.0;
  double steady_from = 0.0;   // amperes at the level the edge leaves
  double steady_to = 0.0;     // amperes at the level the edge reaches
};

// The charge of the last quarter of the span after the ramp, less the
// steady current, may be at most this share of the edge charge. A tail no
// slower than that quarter leaves less than it outside the window. Charge,
// not current, is compared because the trapezoidal rule rings the branch
// current of a capacitive pin from step to step while its integral stays
// smooth, and because meas prints seven digits.
constexpr double kSettledShare = 1e-3;

// Time of the late reading that starts the last quarter
double late_reading(const EdgeWindow& window);

// Windows of a pin that leaves its level at `start` over `first_ramp`, then
// after `settle` returns over `second_ramp` and settles again: the first from
// 0 to the second edge's start, the second from there to its settled end.
struct PulseWindows {
  EdgeWindow first;
  EdgeWindow second;
};

PulseWindows pulse_windows(double start, double first_ramp, double second_ramp, double settle);

// Readings of both windows of a pulse: the running integral at each
// window's late reading and end, and the steady current at the level the
// pin rests at and at the one it visits.
struct PulseReadings {
  double charge_late_first = 0.0;
  double charge_first = 0.0;
  double charge_late_second = 0.0;
  double charge_second = 0.0;
  double steady_rest = 0.0;
  double steady_visit = 0.0;
};

struct PulseCharges {
  double first = 0.0;
  double second = 0.0;
};

// Branch charges of both edges, each checked by edge_charge; `what` names
// the run and pin, the edge names follow it in an error.
PulseCharges pulse_charges(const PulseWindows& windows, const PulseReadings& readings, const std::string& what,
                           const std::string& first_edge, const std::string& second_edge);

// Branch charge of the edge less the steady current, in coulombs. Throws
// RunError naming `what` when the current has not settled at the end.
double edge_charge(const EdgeWindow& window, const EdgeReadings& readings, const std::string& what);

}  // namespace cupring
