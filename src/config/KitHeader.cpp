// ============================================================
// KitHeader.cpp  Library-level header of a shipped Liberty file
// ============================================================
#include "config/KitHeader.h"

#include <fstream>
#include <map>
#include <vector>

#include "util/Liberty.h"
#include "util/Text.h"

namespace cupring {

namespace {

struct Attribute {
  std::vector<LibertyToken> values;
  int line = 0;
};

class HeaderParser {
public:
  HeaderParser(const std::string& path, const std::string& text) : path_(path), lex_(path, text) { advance(); }

  void parse() {
    if (tok_.kind != LibertyToken::Word || tok_.text != "library")
      fail(tok_.line, "expected library group, found " + tok_.describe());
    library_line_ = tok_.line;
    advance();
    std::vector<LibertyToken> args = parse_args("library");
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

  bool is(const char* punct) const { return tok_.kind == LibertyToken::Punct && tok_.text == punct; }

  void advance() { tok_ = lex_.next(); }

  void expect(const char* punct) {
    if (!is(punct)) fail(tok_.line, std::string("expected '") + punct + "', found " + tok_.describe());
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
      if (tok_.kind == LibertyToken::End) fail(open_line, "group is not closed before end of file");
      if (tok_.kind != LibertyToken::Word) fail(tok_.line, "expected attribute name, found " + tok_.describe());
      LibertyToken name = tok_;
      advance();
      if (is(":")) {
        advance();
        Attribute attr{{}, name.line};
        while ((tok_.kind == LibertyToken::Word || tok_.kind == LibertyToken::String) && !tok_.new_line) {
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
        fail(name.line, "expected ':' or '(' after " + name.text + ", found " + tok_.describe());
      }
    }
  }

  void end_statement(const LibertyToken& name) {
    if (is(";")) {
      advance();
    } else if (!(tok_.new_line || is("}"))) {
      fail(tok_.line, "expected ';' after " + name.text + ", found " + tok_.describe());
    }
  }

  std::vector<LibertyToken> parse_args(const std::string& name) {
    int open_line = tok_.line;
    expect("(");
    std::vector<LibertyToken> args;
    for (;;) {
      if (is(")")) {
        advance();
        return args;
      }
      if (is(",")) {
        advance();
        continue;
      }
      if (tok_.kind != LibertyToken::Word && tok_.kind != LibertyToken::String)
        fail(open_line, "unterminated argument list of " + name + ", found " + tok_.describe());
      args.push_back(tok_);
      advance();
    }
  }

  std::string path_;
  LibertyLexer lex_;
  LibertyToken tok_;
  std::string library_name_;
  int library_line_ = 0;
  std::map<std::string, Attribute> simple_;
  std::map<std::string, Attribute> complex_attrs_;
};

}  // namespace

KitHeader read_kit_header(const std::string& path) {
  {
    std::ifstream probe(path);
    if (!probe) throw InputError(path, 0, "cannot open Liberty file");
  }
  std::string text = read_file(path);
  HeaderParser parser(path, text);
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
    if (!liberty_number(attr.values[0].text, value))
      throw InputError(path, attr.line, "attribute " + name + " is not a number: " + attr.values[0].text);
    return value;
  };
  auto unit = [&](const std::string& name, const std::string& base, double* value) {
    const Attribute& attr = single(name);
    double scratch = 0.0;
    if (!liberty_unit(attr.values[0].text, base, value ? *value : scratch))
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
  if (!liberty_number(attr.values[0].text, kit.capacitive_load_scale) || kit.capacitive_load_scale <= 0.0)
    throw InputError(path, attr.line, "capacitive_load_unit scale is not a positive number: " + attr.values[0].text);
  kit.capacitive_load_name = attr.values[1].text;
  double farads = 0.0;
  std::string cap_name = lower(kit.capacitive_load_name);
  if ((cap_name != "pf" && cap_name != "ff") || !liberty_unit(cap_name, "f", farads))
    throw InputError(path, attr.line, "unknown unit in capacitive_load_unit: " + kit.capacitive_load_name);
  kit.capacitance_farads = kit.capacitive_load_scale * farads;
  return kit;
}

}  // namespace cupring
