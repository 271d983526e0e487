// ============================================================
// Liberty.cpp  Liberty tokens and units for the kit readers
// ============================================================
#include "util/Liberty.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>

#include "config/Model.h"

namespace cupring {

namespace {

bool is_blank(char c) { return c != '\n' && std::isspace(static_cast<unsigned char>(c)); }

}  // namespace

std::string LibertyToken::describe() const {
  if (kind == End) return "end of file";
  if (kind == String) return "string \"" + text + "\"";
  return "'" + text + "'";
}

// ============================================================
// Lexer
// ============================================================

LibertyToken LibertyLexer::next() {
  bool new_line = false;
  for (;;) {
    if (pos_ >= text_.size()) return LibertyToken{LibertyToken::End, "", last_line(), true};
    char c = text_[pos_];
    if (c == '\n') {
      ++line_;
      ++pos_;
      new_line = true;
    } else if (is_blank(c)) {
      ++pos_;
    } else if (c == '\\' && continuation(pos_ + 1)) {
      continue;
    } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
      size_t end = text_.find("*/", pos_ + 2);
      if (end == std::string_view::npos) throw InputError(path_, line_, "unterminated comment");
      int breaks = static_cast<int>(std::count(text_.begin() + pos_, text_.begin() + end, '\n'));
      line_ += breaks;
      if (breaks > 0) new_line = true;
      pos_ = end + 2;
    } else {
      break;
    }
  }

  LibertyToken tok;
  tok.line = line_;
  tok.new_line = new_line;
  char c = text_[pos_];
  if (c == '"') {
    tok.kind = LibertyToken::String;
    tok.text = read_string();
  } else if (is_punct(c)) {
    tok.kind = LibertyToken::Punct;
    tok.text = std::string(1, c);
    ++pos_;
  } else {
    tok.kind = LibertyToken::Word;
    size_t start = pos_;
    while (pos_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[pos_])) && !is_punct(text_[pos_]) &&
           text_[pos_] != '"' && text_[pos_] != '\\' && text_.compare(pos_, 2, "/*") != 0)
      ++pos_;
    if (pos_ == start) {  // a stray backslash
      tok.kind = LibertyToken::Punct;
      ++pos_;
    }
    tok.text = std::string(text_.substr(start, pos_ - start));
  }
  return tok;
}

bool LibertyLexer::is_punct(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

// After a backslash at from - 1: when only blanks follow up to the line
// break, moves past the break and returns true.
bool LibertyLexer::continuation(size_t from) {
  size_t i = from;
  while (i < text_.size() && is_blank(text_[i])) ++i;
  if (i < text_.size() && text_[i] != '\n') return false;
  pos_ = i < text_.size() ? i + 1 : i;
  if (i < text_.size()) ++line_;
  return true;
}

std::string LibertyLexer::read_string() {
  int start = line_;
  std::string text;
  ++pos_;
  for (;;) {
    if (pos_ >= text_.size() || text_[pos_] == '\n') throw InputError(path_, start, "unterminated string");
    char c = text_[pos_++];
    if (c == '"') return text;
    if (c == '\\') {
      if (!continuation(pos_) && pos_ < text_.size()) text += text_[pos_++];
      continue;
    }
    text += c;
  }
}

// The end of file is placed on the last line that holds text, 0 when empty.
int LibertyLexer::last_line() const {
  if (text_.empty()) return 0;
  return text_.back() == '\n' ? line_ - 1 : line_;
}

// ============================================================
// Numbers and units
// ============================================================

bool liberty_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end == text.c_str() + text.size() && std::isfinite(value);
}

bool liberty_unit(const std::string& text, const std::string& base, double& value) {
  size_t split = 0;
  while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) || text[split] == '.'))
    ++split;
  double scale = 1.0;
  if (split > 0 && !liberty_number(text.substr(0, split), scale)) return false;

  std::string unit = text.substr(split);
  if (unit.size() < base.size()) return false;
  std::string tail = unit.substr(unit.size() - base.size());
  for (size_t i = 0; i < base.size(); ++i)
    if (std::tolower(static_cast<unsigned char>(tail[i])) != std::tolower(static_cast<unsigned char>(base[i])))
      return false;

  static const std::map<std::string, double> prefixes = {
      {"", 1.0},    {"k", 1e3},   {"K", 1e3},   {"M", 1e6},   {"m", 1e-3},  {"u", 1e-6},  {"U", 1e-6},
      {"n", 1e-9},  {"N", 1e-9},  {"p", 1e-12}, {"P", 1e-12}, {"f", 1e-15}, {"F", 1e-15}};
  auto it = prefixes.find(unit.substr(0, unit.size() - base.size()));
  if (it == prefixes.end() || scale <= 0.0) return false;
  value = scale * it->second;
  return true;
}

}  // namespace cupring
