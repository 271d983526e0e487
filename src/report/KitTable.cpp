// ============================================================
// KitTable.cpp  Timing tables of a shipped kit Liberty
// ============================================================
#include "report/KitTable.h"

#include <cctype>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "util/Liberty.h"
#include "util/Text.h"

namespace cupring {

namespace {

struct Attr {
  std::string name;
  std::vector<std::string> values;
  std::vector<int> lines;  // line of each value
  int line = 0;
};

struct Group {
  std::string name;
  std::vector<std::string> args;
  int line = 0;
  std::vector<Attr> attrs;
  std::vector<Group> groups;

  const Attr* attr(const std::string& attr_name) const {
    for (const Attr& a : attrs)
      if (a.name == attr_name) return &a;
    return nullptr;
  }
};

struct Library {
  Group cell;
  bool found = false;
  int line = 0;
  Attr time_unit;
  Attr capacitive_load_unit;
  std::map<std::string, Group> templates;
};

class Parser {
public:
  Parser(const std::string& path, const std::string& text) : path_(path), lex_(path, text) { advance(); }

  // Reads the library header and the wanted cell, stopping when it closes.
  Library read(const std::string& cell) {
    Library lib;
    if (tok_.kind != LibertyToken::Word || tok_.text != "library")
      fail(tok_.line, "expected library group, found " + tok_.describe());
    lib.line = tok_.line;
    advance();
    arguments("library");
    expect("{");
    for (;;) {
      if (is("}") || tok_.kind == LibertyToken::End) return lib;
      if (is(";")) {
        advance();
        continue;
      }
      LibertyToken name = take_name();
      if (is(":")) {
        Attr attr = simple(name);
        if (name.text == "time_unit") lib.time_unit = attr;
        continue;
      }
      Attr args = arguments(name.text);
      if (!is("{")) {
        end_statement(name);
        if (name.text == "capacitive_load_unit") lib.capacitive_load_unit = args;
        continue;
      }
      bool wanted = name.text == "cell" && args.values.size() == 1 && args.values[0] == cell;
      bool keep = wanted || name.text == "lu_table_template";
      Group group{name.text, args.values, name.line, {}, {}};
      advance();
      body(keep ? &group : nullptr, name.line);
      if (wanted) {
        lib.cell = std::move(group);
        lib.found = true;
        return lib;
      }
      if (keep && !group.args.empty()) lib.templates[group.args[0]] = std::move(group);
    }
  }

private:
  [[noreturn]] void fail(int line, const std::string& message) const { throw InputError(path_, line, message); }

  bool is(const char* punct) const { return tok_.kind == LibertyToken::Punct && tok_.text == punct; }
  void advance() { tok_ = lex_.next(); }

  void expect(const char* punct) {
    if (!is(punct)) fail(tok_.line, std::string("expected '") + punct + "', found " + tok_.describe());
    advance();
  }

  LibertyToken take_name() {
    if (tok_.kind != LibertyToken::Word) fail(tok_.line, "expected a name, found " + tok_.describe());
    LibertyToken name = tok_;
    advance();
    if (!is(":") && !is("(")) fail(tok_.line, "expected ':' or '(' after " + name.text + ", found " + tok_.describe());
    return name;
  }

  // name : value ;  (the semicolon may be left out at the end of a line)
  Attr simple(const LibertyToken& name) {
    advance();
    Attr attr{name.text, {}, {}, name.line};
    while ((tok_.kind == LibertyToken::Word || tok_.kind == LibertyToken::String) && (attr.values.empty() || !tok_.new_line)) {
      attr.values.push_back(tok_.text);
      attr.lines.push_back(tok_.line);
      advance();
    }
    if (attr.values.empty()) fail(name.line, "attribute " + name.text + " has no value");
    end_statement(name);
    return attr;
  }

  // ( value, value ... )
  Attr arguments(const std::string& name) {
    Attr attr{name, {}, {}, tok_.line};
    expect("(");
    for (;;) {
      if (is(")")) {
        advance();
        return attr;
      }
      if (is(",")) {
        advance();
        continue;
      }
      if (tok_.kind != LibertyToken::Word && tok_.kind != LibertyToken::String)
        fail(tok_.line, "unterminated argument list of " + name + ", found " + tok_.describe());
      attr.values.push_back(tok_.text);
      attr.lines.push_back(tok_.line);
      advance();
    }
  }

  void end_statement(const LibertyToken& name) {
    if (is(";"))
      advance();
    else if (!(tok_.new_line || is("}")))
      fail(tok_.line, "expected ';' after " + name.text + ", found " + tok_.describe());
  }

  // Statements up to the closing brace; kept in `group` unless it is null.
  void body(Group* group, int open_line) {
    for (;;) {
      if (is("}")) {
        advance();
        return;
      }
      if (is(";")) {
        advance();
        continue;
      }
      if (tok_.kind == LibertyToken::End) fail(open_line, "group is not closed before end of file");
      LibertyToken name = take_name();
      if (is(":")) {
        Attr attr = simple(name);
        if (group) group->attrs.push_back(std::move(attr));
        continue;
      }
      Attr args = arguments(name.text);
      if (is("{")) {
        advance();
        Group child{name.text, args.values, name.line, {}, {}};
        body(group ? &child : nullptr, name.line);
        if (group) group->groups.push_back(std::move(child));
      } else {
        end_statement(name);
        args.line = name.line;
        if (group) group->attrs.push_back(std::move(args));
      }
    }
  }

  std::string path_;
  LibertyLexer lex_;
  LibertyToken tok_;
};

// Blanks removed and one pair of enclosing parentheses dropped.
std::string normal_when(const std::string& when) {
  std::string text;
  for (char c : when)
    if (!std::isspace(static_cast<unsigned char>(c))) text += c;
  if (text.size() < 2 || text.front() != '(' || text.back() != ')') return text;
  int depth = 0;
  for (size_t i = 0; i + 1 < text.size(); ++i) {
    depth += text[i] == '(' ? 1 : text[i] == ')' ? -1 : 0;
    if (depth == 0) return text;  // the first parenthesis closes before the end
  }
  return text.substr(1, text.size() - 2);
}

std::string joined(const Attr* attr) {
  if (!attr) return "";
  std::string text;
  for (const std::string& v : attr->values) text += (text.empty() ? "" : " ") + v;
  return text;
}

void find_pins(const Group& group, const std::string& pin, std::vector<const Group*>& found) {
  for (const Group& child : group.groups) {
    bool named = false;
    for (const std::string& arg : child.args) named = named || arg == pin;
    if (child.name == "pin" && named)
      found.push_back(&child);
    else if (child.name == "bus" || child.name == "bundle")
      find_pins(child, pin, found);
  }
}

class TableReader {
public:
  TableReader(const std::string& path, const Library& lib, double time, double cap)
      : path_(path), lib_(lib), time_(time), cap_(cap) {}

  NldmTable read(const Group& timing, const std::string& name) const {
    const Group* table = nullptr;
    for (const Group& child : timing.groups) {
      if (child.name != name) continue;
      if (table) fail(child.line, name + " appears twice in the timing group of line " + std::to_string(timing.line));
      table = &child;
    }
    if (!table) fail(timing.line, "timing group lacks " + name);
    std::string template_name = table->args.empty() ? "" : table->args[0];
    if (template_name == "scalar") fail(table->line, name + " is a scalar table, not a two-axis table");
    auto it = lib_.templates.find(template_name);
    if (it == lib_.templates.end())
      fail(table->line, name + " uses template " + template_name + ", which is not defined before the cell");
    const Group* tmpl = &it->second;
    std::string v1 = joined(tmpl->attr("variable_1")), v2 = joined(tmpl->attr("variable_2"));
    if (v1 != "input_net_transition" || v2 != "total_output_net_capacitance")
      fail(table->line, name + " uses template " + template_name + " with variables " + v1 + ", " + v2 +
                            "; only input_net_transition by total_output_net_capacitance is read");
    NldmTable out;
    out.index_1 = index(*table, tmpl, "index_1", time_);
    out.index_2 = index(*table, tmpl, "index_2", cap_);
    const Attr* values = table->attr("values");
    if (!values) fail(table->line, name + " has no values");
    if (values->values.size() != out.index_1.size())
      fail(values->line, name + " has " + std::to_string(values->values.size()) + " rows of values for " +
                             std::to_string(out.index_1.size()) + " index_1 values");
    for (size_t i = 0; i < values->values.size(); ++i) {
      std::vector<double> row = numbers(values->values[i], values->lines[i], name + " values", time_);
      if (row.size() != out.index_2.size())
        fail(values->lines[i], name + " values row " + std::to_string(i + 1) + " has " + std::to_string(row.size()) +
                                   " entries for " + std::to_string(out.index_2.size()) + " index_2 values");
      out.values.push_back(row);
    }
    return out;
  }

private:
  [[noreturn]] void fail(int line, const std::string& message) const { throw InputError(path_, line, message); }

  std::vector<double> index(const Group& table, const Group* tmpl, const std::string& name, double scale) const {
    const Attr* attr = table.attr(name);
    if (!attr && tmpl) attr = tmpl->attr(name);
    if (!attr) fail(table.line, table.name + " has no " + name);
    if (attr->values.size() != 1) fail(attr->line, table.name + " " + name + " needs one quoted list");
    std::vector<double> values = numbers(attr->values[0], attr->lines[0], table.name + " " + name, scale);
    for (size_t i = 1; i < values.size(); ++i)
      if (!(values[i] > values[i - 1])) fail(attr->lines[0], table.name + " " + name + " is not increasing");
    return values;
  }

  std::vector<double> numbers(const std::string& list, int line, const std::string& what, double scale) const {
    std::vector<double> values;
    std::stringstream in(list);
    std::string item;
    while (std::getline(in, item, ',')) {
      double value = 0.0;
      if (!liberty_number(trim(item), value)) fail(line, what + " holds a non-number: '" + trim(item) + "'");
      values.push_back(value * scale);
    }
    if (values.empty()) fail(line, what + " is empty");
    return values;
  }

  std::string path_;
  const Library& lib_;
  double time_;
  double cap_;
};

}  // namespace

namespace {

// The wanted cell of a kit Liberty with its time and capacitance units in SI
struct KitCell {
  Library lib;
  double time = 0.0;
  double cap = 0.0;
};

KitCell load_kit_cell(const std::string& path, const std::string& cell) {
  {
    std::ifstream probe(path);
    if (!probe) throw InputError(path, 0, "cannot open kit Liberty file");
  }
  std::string text = read_file(path);
  KitCell out;
  Library& lib = out.lib;
  lib = Parser(path, text).read(cell);
  if (!lib.found) throw InputError(path, lib.line, "library has no cell " + cell);

  double cap_unit = 0.0, cap_scale = 0.0;
  if (lib.time_unit.values.empty()) throw InputError(path, lib.line, "library has no time_unit before cell " + cell);
  if (lib.time_unit.values.size() != 1 || !liberty_unit(lib.time_unit.values[0], "s", out.time))
    throw InputError(path, lib.time_unit.line, "unknown time_unit " + joined(&lib.time_unit));
  const Attr& cu = lib.capacitive_load_unit;
  if (cu.values.empty()) throw InputError(path, lib.line, "library has no capacitive_load_unit before cell " + cell);
  if (cu.values.size() != 2 || !liberty_number(cu.values[0], cap_scale) || cap_scale <= 0.0 ||
      !liberty_unit(cu.values[1], "f", cap_unit))
    throw InputError(path, cu.line, "unknown capacitive_load_unit " + joined(&cu));
  out.cap = cap_scale * cap_unit;
  return out;
}

}  // namespace

double read_kit_pin_capacitance(const std::string& path, const std::string& cell, const std::string& pin) {
  KitCell kit = load_kit_cell(path, cell);
  std::vector<const Group*> pins;
  find_pins(kit.lib.cell, pin, pins);
  if (pins.empty()) throw InputError(path, kit.lib.cell.line, "cell " + cell + " has no pin " + pin);
  const Attr* attr = pins[0]->attr("capacitance");
  double value = 0.0;
  if (!attr) throw InputError(path, pins[0]->line, "pin " + pin + " has no capacitance");
  if (attr->values.size() != 1 || !liberty_number(attr->values[0], value) || !(value > 0.0))
    throw InputError(path, attr->line, "garbled capacitance of pin " + pin);
  return value * kit.cap;
}

KitPin read_kit_pin(const std::string& path, const std::string& cell, const std::string& pin) {
  KitCell kit = load_kit_cell(path, cell);
  std::vector<const Group*> pins;
  find_pins(kit.lib.cell, pin, pins);
  if (pins.empty()) throw InputError(path, kit.lib.cell.line, "cell " + cell + " has no pin " + pin);
  KitPin out;
  out.related_power_pin = joined(pins[0]->attr("related_power_pin"));
  out.related_ground_pin = joined(pins[0]->attr("related_ground_pin"));
  const Attr* attr = pins[0]->attr("capacitance");
  if (attr) {
    double value = 0.0;
    if (attr->values.size() != 1 || !liberty_number(attr->values[0], value) || !(value > 0.0))
      throw InputError(path, attr->line, "garbled capacitance of pin " + pin);
    out.capacitance = value * kit.cap;
  }
  return out;
}

NldmArc read_kit_arc(const std::string& path, const std::string& cell, const std::string& pin,
                     const std::string& related_pin, const std::string& when) {
  KitCell kit = load_kit_cell(path, cell);
  const Library& lib = kit.lib;
  double time = kit.time;
  double cap = kit.cap;

  std::vector<const Group*> pins;
  find_pins(lib.cell, pin, pins);
  if (pins.empty()) throw InputError(path, lib.cell.line, "cell " + cell + " has no pin " + pin);

  std::string wanted = normal_when(when);
  std::vector<const Group*> matches;
  const Group* other = nullptr;  // a match of another timing type
  for (const Group* p : pins) {
    for (const Group& timing : p->groups) {
      if (timing.name != "timing") continue;
      bool related = false;
      for (const std::string& r : split_words(joined(timing.attr("related_pin")))) related = related || r == related_pin;
      if (!related || normal_when(joined(timing.attr("when"))) != wanted) continue;
      std::string type = joined(timing.attr("timing_type"));
      if (type.empty() || type == "combinational")
        matches.push_back(&timing);
      else if (!other)
        other = &timing;
    }
  }
  std::string arc = "pin " + pin + " from " + related_pin + (when.empty() ? "" : " when " + when);
  if (matches.empty() && other)
    throw InputError(path, other->line, "the timing group of " + arc + " is of type " +
                                            joined(other->attr("timing_type")) + ", not combinational");
  if (matches.empty()) throw InputError(path, pins[0]->line, "no timing group of " + arc);
  if (matches.size() > 1)
    throw InputError(path, matches[1]->line,
                     "the timing group of " + arc + " is present twice (also line " + std::to_string(matches[0]->line) + ")");

  const Group& timing = *matches[0];
  TableReader reader(path, lib, time, cap);
  NldmArc out;
  out.pin = pin;
  out.related_pin = related_pin;
  out.timing_sense = joined(timing.attr("timing_sense"));
  out.cell_rise = reader.read(timing, "cell_rise");
  out.cell_fall = reader.read(timing, "cell_fall");
  out.rise_transition = reader.read(timing, "rise_transition");
  out.fall_transition = reader.read(timing, "fall_transition");
  return out;
}

}  // namespace cupring
