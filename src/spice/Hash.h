// ============================================================
// Hash.h  SHA-256 of strings and files
// ============================================================
#pragma once

#include <string>

namespace cupring {

std::string sha256_hex(const std::string& data);

}  // namespace cupring
