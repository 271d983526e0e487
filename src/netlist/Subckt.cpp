// ============================================================
// Subckt.cpp  Port list of a subcircuit in a kit netlist
// ============================================================
#include "netlist/Subckt.h"

#include <cctype>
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
  bool in_pininfo = false;
  while (std::getline(in, line)) {
    ++number;
    std::string trimmed = trim(line);
    if (inside) {
      if (!trimmed.empty() && trimmed[0] == '+' && !in_pininfo) {
        for (auto& word : split_words(trimmed.substr(1))) header.ports.push_back(word);
        continue;
      }
      if (lower(trimmed.substr(0, 9)) == "*.pininfo") {
        in_pininfo = true;
        for (auto& word : split_words(trimmed.substr(9))) {
          size_t colon = word.rfind(':');
          if (colon == std::string::npos || colon + 2 != word.size() ||
              std::string("IOBiob").find(word.back()) == std::string::npos)
            throw InputError(path, number, "garbled *.PININFO entry '" + word + "'");
          header.pininfo[word.substr(0, colon)] = static_cast<char>(std::toupper(word.back()));
        }
        continue;
      }
      break;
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
  for (const auto& [port, direction] : header.pininfo) {
    bool listed = false;
    for (const auto& name_on_line : header.ports) listed = listed || name_on_line == port;
    if (!listed) throw InputError(path, header.line, "*.PININFO names " + port + ", which is not a port");
  }
  return header;
}

}  // namespace cupring
