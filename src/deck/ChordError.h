// ============================================================
// ChordError.h  Where a table's straight line strays furthest
// ============================================================
#pragma once

#include <cstddef>
#include <vector>

namespace cupring {

// Largest estimated gap between a smooth curve and the chord of one interval
struct ChordEstimate {
  double at = 0.0;         // position inside the interval
  double deviation = 0.0;  // curve minus chord there, signed
};

// One grid line of a table: the values at the grid positions and at the
// middle of every interval. The curve over interval i is the cubic through
// its three samples and one neighbour sample; both neighbours are tried and
// the one that strays further is kept, and with no neighbour (a line of two
// grid points) the curve is the parabola through the three. Throws
// std::invalid_argument on sizes that do not fit or an index not increasing.
ChordEstimate chord_estimate(const std::vector<double>& grid, const std::vector<double>& values,
                             const std::vector<double>& middles, size_t interval);

}  // namespace cupring
