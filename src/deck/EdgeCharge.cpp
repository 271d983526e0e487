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

PulseWindows pulse_windows(double start, double first_ramp, double second_ramp, double settle) {
  double middle = start + first_ramp + settle;
  return {{0.0, start, first_ramp, middle}, {middle, middle, second_ramp, middle + second_ramp + settle}};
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

PulseCharges pulse_charges(const PulseWindows& windows, const PulseReadings& readings, const std::string& what,
                           const std::string& first_edge, const std::string& second_edge) {
  PulseCharges charges;
  charges.first = edge_charge(windows.first,
                              {0.0, readings.charge_late_first, readings.charge_first, readings.steady_rest,
                               readings.steady_visit},
                              what + " " + first_edge);
  charges.second = edge_charge(windows.second,
                               {readings.charge_first, readings.charge_late_second, readings.charge_second,
                                readings.steady_visit, readings.steady_rest},
                               what + " " + second_edge);
  return charges;
}

}  // namespace cupring
