// ============================================================
// Subckt.cpp  Port list of a subcircuit in a kit netlist
// ============================================================
#include "netlist/Subckt.h"

#include <fstream>
#include <sstream>

#include "config/Model.h"
#include "util/Text.h"

namespace cupring {

SubcktHeader read_subckt_header(const std::string& path, const std::string& name) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot read netlist");

  SubcktHeader header;
  header.file = path;
  std::string line;
  int number = 0;
  bool inside = false;
  while (std::getline(in, line)) {
    ++number;
    std::string trimmed = trim(line);
    if (inside) {
      if (trimmed.empty() || trimmed[0] != '+') break;
      for (auto& word : split_words(trimmed.substr(1))) header.ports.push_back(word);
      continue;
    }
    if (trimmed.size() < 8 || lower(trimmed.substr(0, 8)) != ".subckt ") continue;
    auto words = split_words(trimmed);
    if (words.size() < 2 || words[1] != name) continue;
    header.name = name;
    header.line = number;
    for (size_t i = 2; i < words.size(); ++i) {
      if (words[i].find('=') != std::string::npos) break;
      header.ports.push_back(words[i]);
    }
    inside = true;
  }
  if (!inside) throw InputError(path, 0, "no .subckt " + name);
  if (header.ports.empty()) throw InputError(path, header.line, ".subckt " + name + " has no ports");
  return header;
}

}  // namespace cupring
