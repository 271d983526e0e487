// ============================================================
// Driver.cpp  Input waveforms of the pwl driver mode
// ============================================================
#include "waveform/Driver.h"

#include <stdexcept>

namespace cupring {

double pwl_ramp_time(double slew, double slew_derate, double low_threshold, double high_threshold) {
  if (!(slew > 0) || !(slew_derate > 0) || !(high_threshold > low_threshold))
    throw std::invalid_argument("ramp needs a positive slew and derate and low below high");
  return slew * slew_derate / (high_threshold - low_threshold);
}

}  // namespace cupring
