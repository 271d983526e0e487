// ============================================================
// Liberty.h  Liberty tokens and units for the kit readers
// ============================================================
#pragma once

#include <cstddef>
#include <string>
#include <string_view>

namespace cupring {

struct LibertyToken {
  enum Kind { Word, String, Punct, End } kind = End;
  std::string text;
  int line = 0;
  bool new_line = false;  // a line break (not a continuation) precedes it

  // 'x', string "x" or end of file, for error messages
  std::string describe() const;
};

// Names, quoted strings and ( ) { } : ; , of Liberty text held in memory, with
// /* */ comments and backslash-newline continuations skipped. The text must
// outlive the lexer. A comment or string left open throws InputError.
class LibertyLexer {
public:
  LibertyLexer(const std::string& path, std::string_view text) : path_(path), text_(text) {}

  LibertyToken next();

private:
  static bool is_punct(char c);
  bool continuation(size_t from);
  std::string read_string();
  int last_line() const;

  std::string path_;
  std::string_view text_;
  size_t pos_ = 0;
  int line_ = 1;
};

// Whole text as a finite number
bool liberty_number(const std::string& text, double& value);

// "1ns" with base "s" gives 1e-9 and "pf" with base "f" gives 1e-12. The base
// matches in either case, the SI prefix does not (m is milli, M mega).
bool liberty_unit(const std::string& text, const std::string& base, double& value);

}  // namespace cupring
