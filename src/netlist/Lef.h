// ============================================================
// Lef.h  Cell size from a LEF abstract
// ============================================================
#pragma once

#include <string>

namespace cupring {

// Area in um^2 from `SIZE W BY H` of the macro; throws when it is absent.
double lef_area(const std::string& path, const std::string& macro);

}  // namespace cupring
