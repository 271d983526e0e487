// ============================================================
// KitHeader.cpp  Library-level header of a shipped Liberty file
// ============================================================
#include "config/KitHeader.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <vector>

namespace cupring {

namespace {

struct Token {
  enum Kind { Word, String, Punct, End } kind = End;
  std::string text;
  int line = 0;
  bool new_line = false;  // a line break (not a continuation) precedes it
};

class Lexer {
public:
  explicit Lexer(const std::string& path) : path_(path), in_(path) {
    if (!in_) throw InputError(path, 0, "cannot open Liberty file");
  }

  Token next() {
    bool new_line = false;
    for (;;) {
      if (pos_ >= buf_.size()) {
        if (!read_line()) return Token{Token::End, "", line_, true};
        new_line = true;
        continue;
      }
      char c = buf_[pos_];
      if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
      } else if (c == '\\' && rest_blank(pos_ + 1)) {
        if (!read_line()) return Token{Token::End, "", line_, true};
      } else if (c == '/' && pos_ + 1 < buf_.size() && buf_[pos_ + 1] == '*') {
        skip_comment();
        if (line_ != comment_line_) new_line = true;
      } else {
        break;
      }
    }
    Token tok;
    tok.line = line_;
    tok.new_line = new_line;
    char c = buf_[pos_];
    if (c == '"') {
      tok.kind = Token::String;
      tok.text = read_string();
    } else if (std::string("(){}:;,").find(c) != std::string::npos) {
      tok.kind = Token::Punct;
      tok.text = std::string(1, c);
      ++pos_;
    } else {
      tok.kind = Token::Word;
      while (pos_ < buf_.size() && !std::isspace(static_cast<unsigned char>(buf_[pos_])) &&
             std::string("(){}:;,\"\\").find(buf_[pos_]) == std::string::npos &&
             buf_.compare(pos_, 2, "/*") != 0)
        tok.text += buf_[pos_++];
      if (tok.text.empty()) {
        tok.kind = Token::Punct;
        tok.text = std::string(1, buf_[pos_++]);
      }
    }
    return tok;
  }

private:
  bool read_line() {
    if (!std::getline(in_, buf_)) {
      buf_.clear();
      pos_ = 0;
      return false;
    }
    if (!buf_.empty() && buf_.back() == '\r') buf_.pop_back();
    ++line_;
    pos_ = 0;
    return true;
  }

  bool rest_blank(size_t from) const {
    for (size_t i = from; i < buf_.size(); ++i)
      if (!std::isspace(static_cast<unsigned char>(buf_[i]))) return false;
    return true;
  }

  void skip_comment() {
    comment_line_ = line_;
    pos_ += 2;
    for (;;) {
      size_t end = buf_.find("*/", pos_);
      if (end != std::string::npos) {
        pos_ = end + 2;
        return;
      }
      if (!read_line()) throw InputError(path_, comment_line_, "unterminated comment");
    }
  }

  std::string read_string() {
    int start = line_;
    std::string text;
    ++pos_;
    for (;;) {
      if (pos_ >= buf_.size()) throw InputError(path_, start, "unterminated string");
      char c = buf_[pos_++];
      if (c == '"') return text;
      if (c == '\\') {
        if (rest_blank(pos_)) {
          if (!read_line()) throw InputError(path_, start, "unterminated string");
        } else {
          text += buf_[pos_++];
        }
        continue;
      }
      text += c;
    }
  }

  std::string path_;
  std::ifstream in_;
  std::string buf_;
  size_t pos_ = 0;
  int line_ = 0;
  int comment_line_ = 0;
};

struct Attribute {
  std::vector<Token> values;
  int line = 0;
};

class HeaderParser {
public:
  explicit HeaderParser(const std::string& path) : path_(path), lex_(path) { advance(); }

  void parse() {
    if (tok_.kind != Token::Word || tok_.text != "library")
      fail(tok_.line, "expected library group, found " + describe(tok_));
    library_line_ = tok_.line;
    advance();
    std::vector<Token> args = parse_args("library");
    if (args.size() != 1) fail(library_line_, "library group needs one name");
    library_name_ = args[0].text;
    expect("{");
    parse_body(1, library_line_);
  }

  const std::string& library_name() const { return library_name_; }
  int library_line() const { return library_line_; }
  const std::map<std::string, Attribute>& simple() const { return simple_; }
  const std::map<std::string, Attribute>& complex_attrs() const { return complex_attrs_; }

private:
  [[noreturn]] void fail(int line, const std::string& message) const {
    throw InputError(path_, line, message);
  }

  static std::string describe(const Token& tok) {
    if (tok.kind == Token::End) return "end of file";
    if (tok.kind == Token::String) return "string \"" + tok.text + "\"";
    return "'" + tok.text + "'";
  }

  bool is(const char* punct) const { return tok_.kind == Token::Punct && tok_.text == punct; }

  void advance() { tok_ = lex_.next(); }

  void expect(const char* punct) {
    if (!is(punct)) fail(tok_.line, std::string("expected '") + punct + "', found " + describe(tok_));
    advance();
  }

  // Returns false when the first cell group of the library is reached.
  bool parse_body(int depth, int open_line) {
    for (;;) {
      if (is("}")) {
        advance();
        return true;
      }
      if (is(";")) {
        advance();
        continue;
      }
      if (tok_.kind == Token::End) fail(open_line, "group is not closed before end of file");
      if (tok_.kind != Token::Word) fail(tok_.line, "expected attribute name, found " + describe(tok_));
      Token name = tok_;
      advance();
      if (is(":")) {
        advance();
        Attribute attr{{}, name.line};
        while ((tok_.kind == Token::Word || tok_.kind == Token::String) && !tok_.new_line) {
          attr.values.push_back(tok_);
          advance();
        }
        if (attr.values.empty()) fail(name.line, "attribute " + name.text + " has no value");
        end_statement(name);
        if (depth == 1) simple_[name.text] = attr;
      } else if (is("(")) {
        if (depth == 1 && name.text == "cell") return false;
        Attribute attr{parse_args(name.text), name.line};
        if (is("{")) {
          advance();
          if (!parse_body(depth + 1, name.line)) return false;
        } else {
          end_statement(name);
          if (depth == 1) complex_attrs_[name.text] = attr;
        }
      } else {
        fail(name.line, "expected ':' or '(' after " + name.text + ", found " + describe(tok_));
      }
    }
  }

  void end_statement(const Token& name) {
    if (is(";")) {
      advance();
    } else if (!(tok_.new_line || is("}"))) {
      fail(tok_.line, "expected ';' after " + name.text + ", found " + describe(tok_));
    }
  }

  std::vector<Token> parse_args(const std::string& name) {
    int open_line = tok_.line;
    expect("(");
    std::vector<Token> args;
    for (;;) {
      if (is(")")) {
        advance();
        return args;
      }
      if (is(",")) {
        advance();
        continue;
      }
      if (tok_.kind != Token::Word && tok_.kind != Token::String)
        fail(open_line, "unterminated argument list of " + name + ", found " + describe(tok_));
      args.push_back(tok_);
      advance();
    }
  }

  std::string path_;
  Lexer lex_;
  Token tok_;
  std::string library_name_;
  int library_line_ = 0;
  std::map<std::string, Attribute> simple_;
  std::map<std::string, Attribute> complex_attrs_;
};

bool parse_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end == text.c_str() + text.size() && std::isfinite(value);
}

// "1ns" with base "s" -> 1e-9; false when the unit is not base with an SI prefix.
bool unit_value(const std::string& text, const std::string& base, double& value) {
  size_t split = 0;
  while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) || text[split] == '.'))
    ++split;
  double scale = 1.0;
  if (split > 0 && !parse_number(text.substr(0, split), scale)) return false;
  std::string unit = text.substr(split);
  if (unit.size() < base.size()) return false;
  std::string tail = unit.substr(unit.size() - base.size());
  for (size_t i = 0; i < base.size(); ++i)
    if (std::tolower(static_cast<unsigned char>(tail[i])) != std::tolower(static_cast<unsigned char>(base[i])))
      return false;
  std::string prefix = unit.substr(0, unit.size() - base.size());
  static const std::map<std::string, double> prefixes = {
      {"", 1.0},    {"k", 1e3},   {"K", 1e3},   {"M", 1e6},   {"m", 1e-3},  {"u", 1e-6},  {"U", 1e-6},
      {"n", 1e-9},  {"N", 1e-9},  {"p", 1e-12}, {"P", 1e-12}, {"f", 1e-15}, {"F", 1e-15}};
  auto it = prefixes.find(prefix);
  if (it == prefixes.end() || scale <= 0.0) return false;
  value = scale * it->second;
  return true;
}

}  // namespace

KitHeader read_kit_header(const std::string& path) {
  HeaderParser parser(path);
  parser.parse();

  KitHeader kit;
  kit.path = path;
  kit.library_name = parser.library_name();

  auto single = [&](const std::string& name) -> const Attribute& {
    auto it = parser.simple().find(name);
    if (it == parser.simple().end())
      throw InputError(path, parser.library_line(), "library header lacks attribute " + name);
    if (it->second.values.size() != 1)
      throw InputError(path, it->second.line, "attribute " + name + " needs a single value");
    return it->second;
  };
  auto number = [&](const std::string& name) {
    const Attribute& attr = single(name);
    double value = 0.0;
    if (!parse_number(attr.values[0].text, value))
      throw InputError(path, attr.line, "attribute " + name + " is not a number: " + attr.values[0].text);
    return value;
  };
  auto unit = [&](const std::string& name, const std::string& base, double* value) {
    const Attribute& attr = single(name);
    double scratch = 0.0;
    if (!unit_value(attr.values[0].text, base, value ? *value : scratch))
      throw InputError(path, attr.line, "unknown unit in " + name + ": " + attr.values[0].text);
    return attr.values[0].text;
  };

  kit.input_threshold_pct_rise = number("input_threshold_pct_rise");
  kit.input_threshold_pct_fall = number("input_threshold_pct_fall");
  kit.output_threshold_pct_rise = number("output_threshold_pct_rise");
  kit.output_threshold_pct_fall = number("output_threshold_pct_fall");
  kit.slew_lower_threshold_pct_rise = number("slew_lower_threshold_pct_rise");
  kit.slew_lower_threshold_pct_fall = number("slew_lower_threshold_pct_fall");
  kit.slew_upper_threshold_pct_rise = number("slew_upper_threshold_pct_rise");
  kit.slew_upper_threshold_pct_fall = number("slew_upper_threshold_pct_fall");
  kit.slew_derate_from_library = number("slew_derate_from_library");
  kit.time_unit = unit("time_unit", "s", &kit.time_seconds);
  kit.voltage_unit = unit("voltage_unit", "V", nullptr);
  kit.current_unit = unit("current_unit", "A", nullptr);
  kit.leakage_power_unit = unit("leakage_power_unit", "W", nullptr);
  kit.pulling_resistance_unit = unit("pulling_resistance_unit", "ohm", nullptr);
  kit.nom_process = number("nom_process");
  kit.nom_temperature = number("nom_temperature");
  kit.nom_voltage = number("nom_voltage");

  auto cap = parser.complex_attrs().find("capacitive_load_unit");
  if (cap == parser.complex_attrs().end())
    throw InputError(path, parser.library_line(), "library header lacks attribute capacitive_load_unit");
  const Attribute& attr = cap->second;
  if (attr.values.size() != 2)
    throw InputError(path, attr.line, "capacitive_load_unit needs a scale and a unit");
  if (!parse_number(attr.values[0].text, kit.capacitive_load_scale) || kit.capacitive_load_scale <= 0.0)
    throw InputError(path, attr.line, "capacitive_load_unit scale is not a positive number: " + attr.values[0].text);
  kit.capacitive_load_name = attr.values[1].text;
  double farads = 0.0;
  std::string cap_name = kit.capacitive_load_name;
  for (char& c : cap_name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  if ((cap_name != "pf" && cap_name != "ff") || !unit_value(cap_name, "f", farads))
    throw InputError(path, attr.line, "unknown unit in capacitive_load_unit: " + kit.capacitive_load_name);
  kit.capacitance_farads = kit.capacitive_load_scale * farads;
  return kit;
}

}  // namespace cupring
