// ============================================================
// Pending.h  Rows of signoff/pending that the flow relies on
// ============================================================
#pragma once

#include <string>
#include <vector>

namespace cupring {

struct PendingRow {
  std::string key;
  std::string reason;
  int line = 0;
};

// Rows of KEY followed by a reason; '#' starts a comment. A key without a
// reason, or a key given twice, throws InputError naming the line.
std::vector<PendingRow> read_pending(const std::string& path);

// What the flow found for one part: met, or missed with figures that its
// row must state.
struct PartVerdict {
  std::string key;
  bool met = false;
  std::vector<std::string> figures;
};

// A missed part must stand on the list under its key, stating every figure;
// a met part must not stand there. Throws InputError naming the file and
// line, or the file alone for a missing row.
void check_pending(const std::vector<PendingRow>& rows, const std::string& path,
                   const std::vector<PartVerdict>& verdicts);

}  // namespace cupring
