// ============================================================
// Pending.cpp  Rows of signoff/pending that the flow relies on
// ============================================================
#include "report/Pending.h"

#include <fstream>
#include <map>

#include "config/Model.h"
#include "util/Text.h"

namespace cupring {

std::vector<PendingRow> read_pending(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot read pending list");
  std::vector<PendingRow> rows;
  std::map<std::string, int> seen;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string text = trim(line);
    if (text.empty() || text[0] == '#') continue;
    size_t gap = text.find_first_of(" \t");
    if (gap == std::string::npos) throw InputError(path, number, "row " + text + " has no reason");
    PendingRow row{text.substr(0, gap), trim(text.substr(gap)), number};
    if (seen.count(row.key))
      throw InputError(path, number, "row " + row.key + " given twice (also line " + std::to_string(seen[row.key]) + ")");
    seen[row.key] = number;
    rows.push_back(row);
  }
  return rows;
}

void check_pending(const std::vector<PendingRow>& rows, const std::string& path,
                   const std::vector<PartVerdict>& verdicts) {
  for (const auto& verdict : verdicts) {
    const PendingRow* found = nullptr;
    for (const auto& row : rows)
      if (row.key == verdict.key) found = &row;
    if (verdict.met) {
      if (found) throw InputError(path, found->line, verdict.key + " is met now, so its row must go");
      continue;
    }
    if (!found) throw InputError(path, 0, verdict.key + " missed and has no row");
    for (const auto& figure : verdict.figures)
      if (found->reason.find(figure) == std::string::npos)
        throw InputError(path, found->line, verdict.key + " must state its measured figure '" + figure + "'");
  }
}

}  // namespace cupring
