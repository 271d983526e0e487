// ============================================================
// Schematic.cpp  Kit schematic with listed layout differences
// ============================================================
#include "netlist/Schematic.h"

#include <deque>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "config/Model.h"
#include "netlist/SpiceReader.h"
#include "util/Text.h"

namespace cupring {

namespace {

using Blocks = std::map<std::string, Block>;  // lower-case name -> subcircuit

// `*` matches any run of characters; case is ignored as SPICE does.
bool glob_match(const std::string& pattern, const std::string& text) {
  std::string p = lower(pattern);
  std::string t = lower(text);
  size_t pi = 0, ti = 0, star = std::string::npos, mark = 0;
  while (ti < t.size()) {
    if (pi < p.size() && p[pi] == '*') {
      star = pi++;
      mark = ti;
    } else if (pi < p.size() && p[pi] == t[ti]) {
      ++pi;
      ++ti;
    } else if (star != std::string::npos) {
      pi = star + 1;
      ti = ++mark;
    } else {
      return false;
    }
  }
  while (pi < p.size() && p[pi] == '*') ++pi;
  return pi == p.size();
}

std::vector<std::string> split_path(const std::string& where) {
  std::vector<std::string> parts;
  std::string part;
  std::istringstream in(where);
  while (std::getline(in, part, '/')) parts.push_back(part);
  return parts;
}

bool is_element(const Card& card) { return !card.text.empty() && card.text[0] != '.'; }

bool is_instance(const Card& card) {
  return !card.text.empty() && std::tolower(static_cast<unsigned char>(card.text[0])) == 'x';
}

// Rewrites a card as one physical line.
void replace_card(Block& block, size_t index, const std::string& text) {
  const Card card = block.cards[index];
  block.lines[card.first] = text;
  block.lines.erase(block.lines.begin() + static_cast<long>(card.first) + 1,
                    block.lines.begin() + static_cast<long>(card.last) + 1);
  block.cards = cards_of(block.lines, block.line);
}

std::string join_words(const std::vector<std::string>& words) {
  std::string text;
  for (const auto& word : words) text += (text.empty() ? "" : " ") + word;
  return text;
}

// Indices in `words` of a card's nodes: every plain word after the name but the last.
std::vector<size_t> node_indices(const std::vector<std::string>& words) {
  std::vector<size_t> plain;
  for (size_t i = 1; i < words.size(); ++i)
    if (!is_assignment(words[i])) plain.push_back(i);
  if (!plain.empty()) plain.pop_back();
  return plain;
}

// ------------------------------------------------------------
// Hierarchy
// ------------------------------------------------------------
class Hierarchy {
public:
  Hierarchy(Blocks blocks, const std::string& top) : blocks_(std::move(blocks)), top_(lower(top)) {}

  Block& block(const std::string& key) { return blocks_.at(key); }
  bool has(const std::string& key) const { return blocks_.count(key) > 0; }
  const std::string& top() const { return top_; }
  const std::vector<std::string>& copies() const { return copies_; }

  // Placements of `key` in the flattened cell.
  long placements(const std::string& key) const {
    std::map<std::string, long> count;
    walk(top_, 1, count);
    auto found = count.find(key);
    return found == count.end() ? 0 : found->second;
  }

  // Copy of `key` under a new name, for one placement.
  std::string copy(const std::string& key) {
    Block clone = blocks_.at(key);
    std::string name = clone.name + "_as_drawn_" + std::to_string(++copies_made_[key]);
    const Card& head = clone.cards.front();
    std::string& first = clone.lines[head.first];
    size_t at = lower(first).find(lower(clone.name));
    first = first.substr(0, at) + name + first.substr(at + clone.name.size());
    for (const Card& card : clone.cards)
      if (starts_with_word(card.text, ".ends"))
        clone.lines[card.first] = rename_identifier(clone.lines[card.first], clone.name, name);
    clone.cards = cards_of(clone.lines, clone.line);
    clone.name = name;
    blocks_.emplace(lower(name), std::move(clone));
    copies_.push_back(name);
    return lower(name);
  }

  // Subcircuits reached from the top, breadth first.
  std::vector<const Block*> used() const {
    std::vector<const Block*> order;
    std::deque<std::string> queue{top_};
    std::set<std::string> seen{top_};
    while (!queue.empty()) {
      const Block& block = blocks_.at(queue.front());
      queue.pop_front();
      order.push_back(&block);
      for (const Card& card : block.cards) {
        if (!is_instance(card)) continue;
        std::string key = lower(instance_target(card_words(card.text)));
        if (!blocks_.count(key) || seen.count(key)) continue;
        seen.insert(key);
        queue.push_back(key);
      }
    }
    return order;
  }

private:
  void walk(const std::string& key, long times, std::map<std::string, long>& count) const {
    count[key] += times;
    for (const Card& card : blocks_.at(key).cards) {
      if (!is_instance(card)) continue;
      std::string child = lower(instance_target(card_words(card.text)));
      if (blocks_.count(child)) walk(child, times, count);
    }
  }

  Blocks blocks_;
  std::string top_;
  std::map<std::string, int> copies_made_;
  std::vector<std::string> copies_;
};

// ------------------------------------------------------------
// One row
// ------------------------------------------------------------
std::vector<std::pair<std::string, std::string>> parse_what(const SchematicDifference& row, const std::string& path) {
  std::vector<std::pair<std::string, std::string>> changes;
  std::string item;
  std::istringstream in(row.what);
  while (std::getline(in, item, ',')) {
    size_t eq = item.find('=');
    if (eq == std::string::npos || eq == 0 || eq + 1 == item.size())
      throw InputError(path, row.line, "'" + item + "' is not KEY=VALUE");
    changes.push_back({item.substr(0, eq), item.substr(eq + 1)});
  }
  if (changes.empty()) throw InputError(path, row.line, "the row changes nothing");
  return changes;
}

// Applies the changes of a row to one card; returns false when none differs from the kit.
bool edit_card(Block& block, size_t index, const std::vector<std::pair<std::string, std::string>>& changes,
               const SchematicDifference& row, const std::string& path) {
  std::vector<std::string> words = card_words(block.cards[index].text);
  std::vector<size_t> nodes = node_indices(words);
  bool changed = false;
  for (const auto& [key, value] : changes) {
    std::string low = lower(key);
    if (low.rfind("pin", 0) == 0 && low.size() > 3 &&
        low.find_first_not_of("0123456789", 3) == std::string::npos) {
      size_t pin = std::stoul(low.substr(3));
      if (pin == 0 || pin > nodes.size())
        throw InputError(path, row.line, words[0] + " in " + block.name + " has no node " + std::to_string(pin));
      std::string& node = words[nodes[pin - 1]];
      changed |= lower(node) != lower(value);
      node = value;
      continue;
    }
    bool found = false;
    for (size_t i = 1; i < words.size(); ++i) {
      size_t eq = words[i].find('=');
      if (eq == std::string::npos || lower(words[i].substr(0, eq)) != low) continue;
      std::string old = words[i].substr(eq + 1);
      double a = 0.0, b = 0.0;
      bool same = parse_double(old, a) && parse_double(value, b) ? a == b : lower(old) == lower(value);
      changed |= !same;
      words[i] = words[i].substr(0, eq + 1) + value;
      found = true;
    }
    if (!found) throw InputError(path, row.line, words[0] + " in " + block.name + " has no " + key + "=");
  }
  if (changed) replace_card(block, index, join_words(words));
  return changed;
}

// Follows the path from `key` at `step`; every part may match several cards.
void apply_at(Hierarchy& hierarchy, const std::string& key, const std::vector<std::string>& parts, size_t step,
              const std::vector<std::pair<std::string, std::string>>& changes, SchematicDifference& row,
              const std::string& path) {
  // Matching cards of the last subcircuit
  if (step + 1 == parts.size()) {
    Block& block = hierarchy.block(key);
    for (size_t i = 0; i < block.cards.size(); ++i) {
      if (!is_element(block.cards[i])) continue;
      std::string name = card_words(block.cards[i].text)[0];
      if (!glob_match(parts.back(), name)) continue;
      if (!edit_card(block, i, changes, row, path))
        throw InputError(path, row.line, name + " in " + block.name + " already has " + row.what);
      row.cards.push_back(block.name + "/" + name);
    }
    return;
  }

  // Down the instances, copying a subcircuit that is placed elsewhere too
  std::vector<std::string> names;
  for (const Card& card : hierarchy.block(key).cards)
    if (is_instance(card) && glob_match(parts[step], card_words(card.text)[0]))
      names.push_back(card_words(card.text)[0]);
  if (names.empty()) throw InputError(path, row.line, hierarchy.block(key).name + " has no instance " + parts[step]);
  for (const auto& name : names) {
    Block& block = hierarchy.block(key);
    size_t index = 0;
    while (lower(card_words(block.cards[index].text)[0]) != lower(name)) ++index;
    auto words = card_words(block.cards[index].text);
    std::string target = instance_target(words);
    std::string child = lower(target);
    if (!hierarchy.has(child)) {
      if (names.size() > 1) continue;
      throw InputError(path, row.line, name + " in " + block.name + " is " + target + ", no subcircuit of the kit netlist");
    }
    if (hierarchy.placements(child) > 1) {
      std::string copied = hierarchy.copy(child);
      for (size_t i = words.size(); i-- > 1;)
        if (!is_assignment(words[i])) {
          words[i] = hierarchy.block(copied).name;
          break;
        }
      replace_card(hierarchy.block(key), index, join_words(words));
      child = copied;
    }
    apply_at(hierarchy, child, parts, step + 1, changes, row, path);
  }
}

void apply(Hierarchy& hierarchy, SchematicDifference& row, const std::string& path) {
  auto changes = parse_what(row, path);
  auto parts = split_path(row.where);
  if (parts.empty() || parts.back().empty()) throw InputError(path, row.line, "'" + row.where + "' names no card");
  apply_at(hierarchy, hierarchy.top(), parts, 0, changes, row, path);
  if (row.cards.empty()) throw InputError(path, row.line, row.where + " names no card");
}

}  // namespace

// ------------------------------------------------------------
// Entry points
// ------------------------------------------------------------
std::vector<SchematicDifference> read_differences(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot read the difference list");
  std::vector<SchematicDifference> rows;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string trimmed = trim(line);
    if (trimmed.empty() || trimmed[0] == '#') continue;
    auto words = split_words(trimmed);
    if (words.size() < 3) throw InputError(path, number, "a row needs WHAT WHERE WHY");
    SchematicDifference row;
    row.what = words[0];
    row.where = words[1];
    size_t at = trimmed.find(words[1]) + words[1].size();
    row.why = trim(trimmed.substr(at));
    row.line = number;
    rows.push_back(row);
  }
  return rows;
}

WrittenSchematic write_schematic(const std::string& kit_netlist, const std::string& cell,
                                 const std::string& differences, const std::string& output) {
  Blocks blocks = read_blocks(kit_netlist, "kit netlist");
  if (!blocks.count(lower(cell))) throw InputError(kit_netlist, 0, "no .subckt " + cell);
  WrittenSchematic written;
  written.path = output;
  written.differences = read_differences(differences);

  Hierarchy hierarchy(std::move(blocks), cell);
  for (auto& row : written.differences) apply(hierarchy, row, differences);
  written.copies = hierarchy.copies();

  std::ostringstream out;
  out << "* " << cell << " as drawn, for the layout match\n"
      << "* Generated by cupring from the kit netlist\n"
      << "*   " << kit_netlist << "\n"
      << "* with the differences of the layout listed in\n"
      << "*   " << differences << "\n";
  for (const auto& row : written.differences)
    out << "*   " << row.what << " " << row.where << " (" << row.cards.size() << " card"
        << (row.cards.size() == 1 ? "" : "s") << ")\n";
  out << "* Do not edit: rerun cupring write_schematic instead.\n\n";
  for (const Block* block : hierarchy.used()) {
    written.subckts.push_back(block->name);
    for (const auto& line : block->lines) out << line << "\n";
    out << "\n";
  }
  write_file(output, out.str());
  return written;
}

}  // namespace cupring
