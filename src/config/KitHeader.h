// ============================================================
// KitHeader.h  Library-level header of a shipped Liberty file
// ============================================================
#pragma once

#include <string>

#include "config/Model.h"

namespace cupring {

// Reads the library group up to its first cell group; throws InputError.
KitHeader read_kit_header(const std::string& path);

}  // namespace cupring
