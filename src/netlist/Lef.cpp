// ============================================================
// Lef.cpp  Cell size from a LEF abstract
// ============================================================
#include "netlist/Lef.h"

#include <fstream>

#include "config/Model.h"
#include "util/Text.h"

namespace cupring {

double lef_area(const std::string& path, const std::string& macro) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot read LEF");
  std::string line;
  int number = 0;
  bool inside = false;
  while (std::getline(in, line)) {
    ++number;
    auto words = split_words(line);
    if (words.size() >= 2 && words[0] == "MACRO") inside = words[1] == macro;
    if (!inside || words.empty() || words[0] != "SIZE") continue;
    if (words.size() < 4 || words[2] != "BY") throw InputError(path, number, "garbled SIZE");
    try {
      return std::stod(words[1]) * std::stod(words[3]);
    } catch (const std::exception&) {
      throw InputError(path, number, "garbled SIZE");
    }
  }
  throw InputError(path, 0, "no SIZE for macro " + macro);
}

}  // namespace cupring
