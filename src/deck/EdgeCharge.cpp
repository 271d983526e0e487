// ============================================================
// EdgeCharge.cpp  Input charge of one edge, less steady current
// ============================================================
#include "deck/EdgeCharge.h"

#include <cmath>
#include <sstream>

#include "spice/Runner.h"

namespace cupring {

double late_reading(const EdgeWindow& window) {
  return window.end - 0.25 * (window.end - window.ramp_start - window.ramp);
}

PulseWindows pulse_windows(double start, double ramp, double half) {
  double middle = start + half;
  return {{0.0, start, ramp, middle}, {middle, middle, ramp, middle + half}};
}

// A pin with a DC path (a pull resistor, a leaking level shifter) draws its
// steady current through the whole window, which is not charge of the edge.
// The steady current is taken as the leaving level's up to the ramp's
// middle and the reached level's after it, which is exact for a current
// linear in the pin voltage.
double edge_charge(const EdgeWindow& window, const EdgeReadings& readings, const std::string& what) {
  const double values[] = {readings.charge_begin, readings.charge_late, readings.charge_end, readings.steady_from,
                           readings.steady_to};
  for (double value : values)
    if (!std::isfinite(value)) throw RunError(what + ": a charge reading is not a number");
  double ramp_end = window.ramp_start + window.ramp;
  if (!(window.begin <= window.ramp_start && window.ramp > 0 && ramp_end < window.end))
    throw RunError(what + ": the edge does not lie inside its charge window");

  // Steady part
  double ramp_middle = window.ramp_start + 0.5 * window.ramp;
  double steady = readings.steady_from * (ramp_middle - window.begin) + readings.steady_to * (window.end - ramp_middle);
  double charge = readings.charge_end - readings.charge_begin - steady;

  // Settled at the end
  double late = late_reading(window);
  double left = std::fabs(readings.charge_end - readings.charge_late - readings.steady_to * (window.end - late));
  if (!(left <= kSettledShare * std::fabs(charge))) {
    std::ostringstream message;
    message << what << ": the last " << window.end - late << " s of the window take " << left
            << " C over the steady current, " << left / std::fabs(charge) << " of the edge charge " << charge
            << " C (limit " << kSettledShare << "), so the window is too short";
    throw RunError(message.str());
  }
  return charge;
}

}  // namespace cupring
