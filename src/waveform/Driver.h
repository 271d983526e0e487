// ============================================================
// Driver.h  Input waveforms of the pwl driver mode
// ============================================================
#pragma once

namespace cupring {

// Full 0 % to 100 % time of a straight ramp whose low-to-high threshold time,
// divided by the slew derate, is the requested slew.
double pwl_ramp_time(double slew, double slew_derate, double low_threshold, double high_threshold);

}  // namespace cupring
