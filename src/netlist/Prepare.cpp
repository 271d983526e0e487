// ============================================================
// Prepare.cpp  Kit netlist with out-of-bin clamps re-pointed
// ============================================================
#include "netlist/Prepare.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <deque>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>

#include "config/Model.h"
#include "netlist/SpiceReader.h"
#include "util/Text.h"

namespace cupring {

namespace {

// Netlist W and L are in um: the kit model library sets `.option scale=1.0u`,
// while the bin bounds of a .model card are in metres.
constexpr double kScale = 1e-6;

// A widened bound lies this far (metres) beyond the farthest edited instance,
// so that rounding of W * scale cannot put the instance back on the edge.
constexpr double kMargin = 1e-9;

// Name of the copy of `model` that out-of-bin instances are pointed to.
std::string widened_name(const std::string& model) { return "cupring_" + model + "_widened"; }

// ------------------------------------------------------------
// Bins of a model subcircuit
// ------------------------------------------------------------
struct Bin {
  std::string name;  // e.g. sky130_fd_pr__esd_nfet_g5v0d10v5_model.0
  size_t card = 0;   // index in Block::cards
  int line = 0;
  double lmin = 0.0;
  double lmax = std::numeric_limits<double>::infinity();
  double wmin = 0.0;
  double wmax = std::numeric_limits<double>::infinity();

  // Read as min <= value < max, W and L in metres: a value on a max bound
  // counts as outside, so such an instance is re-pointed rather than missed.
  bool holds(double w, double l) const { return l >= lmin && l < lmax && w >= wmin && w < wmax; }
};

// `.model BASE.N` cards of a model subcircuit.
std::vector<Bin> bins_of(const Block& block, const std::string& path) {
  std::vector<Bin> bins;
  for (size_t i = 0; i < block.cards.size(); ++i) {
    const Card& card = block.cards[i];
    auto words = card_words(card.text);
    if (words.size() < 2 || lower(words[0]) != ".model") continue;
    size_t dot = words[1].rfind('.');
    if (dot == std::string::npos || dot + 1 == words[1].size()) continue;
    std::string suffix = words[1].substr(dot + 1);
    if (!std::all_of(suffix.begin(), suffix.end(), [](unsigned char c) { return std::isdigit(c); })) continue;

    Bin bin;
    bin.name = words[1];
    bin.card = i;
    bin.line = card.line;
    auto values = assignments(words);
    for (auto [key, target] : {std::pair<const char*, double*>{"lmin", &bin.lmin}, {"lmax", &bin.lmax},
                               {"wmin", &bin.wmin}, {"wmax", &bin.wmax}}) {
      auto found = values.find(key);
      if (found == values.end()) continue;
      if (!parse_double(found->second, *target))
        throw InputError(path, card.line, std::string(key) + " of " + bin.name + " is not a number: " + found->second);
    }
    bins.push_back(bin);
  }
  return bins;
}

// Model names (`BASE` of `.model BASE.N` or `.model BASE`) defined in a block.
std::set<std::string> model_bases(const Block& block) {
  std::set<std::string> bases;
  for (const Card& card : block.cards) {
    auto words = card_words(card.text);
    if (words.size() < 2 || lower(words[0]) != ".model") continue;
    std::string name = words[1];
    size_t dot = name.rfind('.');
    if (dot != std::string::npos) name = name.substr(0, dot);
    bases.insert(name);
  }
  return bases;
}

// Sets `key = value` in the physical lines of a card; adds a `+` line when the card has no such key.
void set_card_value(std::vector<std::string>& lines, Card& card, const std::string& key, double value) {
  std::string text = format_number(value);
  for (size_t i = card.first; i <= card.last; ++i) {
    std::string& line = lines[i];
    if (is_comment(trim(line))) continue;
    std::string low = lower(line);
    size_t at = 0;
    while ((at = low.find(key, at)) != std::string::npos) {
      size_t end = at + key.size();
      bool before = at == 0 || !is_identifier_char(line[at - 1]);
      size_t eq = end;
      while (eq < line.size() && std::isspace(static_cast<unsigned char>(line[eq]))) ++eq;
      if (!before || (end < line.size() && is_identifier_char(line[end])) || eq >= line.size() || line[eq] != '=') {
        at = end;
        continue;
      }
      size_t begin = eq + 1;
      while (begin < line.size() && std::isspace(static_cast<unsigned char>(line[begin]))) ++begin;
      size_t stop = begin;
      while (stop < line.size() && !std::isspace(static_cast<unsigned char>(line[stop]))) ++stop;
      line = line.substr(0, begin) + text + line.substr(stop);
      return;
    }
  }
  lines.insert(lines.begin() + static_cast<long>(card.first) + 1, "+ " + key + " = " + text);
  ++card.last;
}

std::string range_text(double min, double max) {
  return "[" + format_number(min) + ", " + format_number(max) + ")";
}

// Copy of the model subcircuit, renamed, whose first bin holds every edited instance.
std::string widened_copy(const Block& block, const std::string& model_file, const std::vector<Bin>& bins,
                         const std::vector<PreparedInstance>& edits) {
  const Bin& first = bins.front();
  Bin wide = first;
  for (const auto& edit : edits) {
    double w = edit.w * kScale;
    double l = edit.l * kScale;
    if (w < wide.wmin) wide.wmin = w - kMargin;
    if (w >= wide.wmax) wide.wmax = w + kMargin;
    if (l < wide.lmin) wide.lmin = l - kMargin;
    if (l >= wide.lmax) wide.lmax = l + kMargin;
  }

  std::vector<std::string> lines = block.lines;
  Card card = block.cards[first.card];
  if (wide.wmax != first.wmax) set_card_value(lines, card, "wmax", wide.wmax);
  if (wide.wmin != first.wmin) set_card_value(lines, card, "wmin", wide.wmin);
  if (wide.lmax != first.lmax) set_card_value(lines, card, "lmax", wide.lmax);
  if (wide.lmin != first.lmin) set_card_value(lines, card, "lmin", wide.lmin);

  std::string name = widened_name(block.name);
  std::vector<std::pair<std::string, std::string>> renames{{block.name, name}};
  for (const auto& base : model_bases(block)) {
    bool prefixed = lower(base).rfind(lower(block.name), 0) == 0;
    renames.push_back({base, prefixed ? name + base.substr(block.name.size()) : "cupring_" + base + "_widened"});
  }

  std::ostringstream out;
  out << "* " << name << ": copy of the model subcircuit " << block.name << "\n"
      << "* (" << model_file << " line " << block.line << ") with every model renamed and\n"
      << "* bin " << first.name << " widened from L " << range_text(first.lmin, first.lmax) << " W "
      << range_text(first.wmin, first.wmax) << "\n"
      << "* to L " << range_text(wide.lmin, wide.lmax) << " W " << range_text(wide.wmin, wide.wmax)
      << " (metres); every other parameter as in the kit.\n";
  for (std::string line : lines) {
    for (const auto& [from, to] : renames) line = rename_identifier(line, from, to);
    out << line << "\n";
  }
  return out.str();
}

// Replaces the instantiated subcircuit name of an X card (its last whole-word occurrence).
void repoint(std::vector<std::string>& lines, const Card& card, const std::string& from, const std::string& to) {
  std::string key = lower(from);
  for (size_t i = card.last + 1; i-- > card.first;) {
    std::string& line = lines[i];
    if (is_comment(trim(line))) continue;
    std::string low = lower(line);
    size_t hit = low.rfind(key);
    while (hit != std::string::npos) {
      size_t end = hit + key.size();
      bool before = hit == 0 || std::isspace(static_cast<unsigned char>(line[hit - 1])) || line[hit - 1] == '+';
      bool after = end == line.size() || std::isspace(static_cast<unsigned char>(line[end]));
      if (before && after) {
        line = line.substr(0, hit) + to + line.substr(end);
        return;
      }
      hit = hit == 0 ? std::string::npos : low.rfind(key, hit - 1);
    }
  }
}

bool is_kit_device(const std::string& name) { return lower(name).rfind("sky130_fd_pr__", 0) == 0; }

}  // namespace

PreparedNetlist prepare_netlist(const std::string& kit_netlist, const std::string& cell,
                                const std::string& model_file, const std::vector<std::string>& models,
                                const std::string& output) {
  std::map<std::string, Block> netlist = read_blocks(kit_netlist, "kit netlist");
  std::map<std::string, Block> library = read_blocks(model_file, "model file");

  // Every model named must be a model subcircuit of the model file with at least one bin.
  std::map<std::string, std::vector<Bin>> bins;  // lower-case model name -> bins
  for (const auto& model : models) {
    auto found = library.find(lower(model));
    if (found == library.end()) throw InputError(model_file, 0, "no .subckt " + model);
    auto model_bins = bins_of(found->second, model_file);
    if (model_bins.empty())
      throw InputError(model_file, found->second.line,
                       ".subckt " + model + " has no bin (no .model NAME.N card)");
    bins[lower(model)] = model_bins;
  }

  auto top = netlist.find(lower(cell));
  if (top == netlist.end()) throw InputError(kit_netlist, 0, "no .subckt " + cell);

  // Walk the hierarchy breadth first from the cell.
  PreparedNetlist prepared;
  prepared.path = output;
  std::vector<const Block*> used;
  std::map<std::string, std::vector<std::string>> written;  // lower-case name -> lines to write
  std::map<std::string, std::vector<PreparedInstance>> by_model;
  std::deque<const Block*> queue{&top->second};
  std::set<std::string> seen{lower(cell)};
  while (!queue.empty()) {
    const Block* block = queue.front();
    queue.pop_front();
    used.push_back(block);
    std::vector<std::string> lines = block->lines;
    for (const Card& card : block->cards) {
      if (card.text.empty() || std::tolower(static_cast<unsigned char>(card.text[0])) != 'x') continue;
      auto words = card_words(card.text);
      std::string target = instance_target(words);
      if (target.empty()) throw InputError(kit_netlist, card.line, "instance " + words[0] + " names no subcircuit");
      std::string key = lower(target);

      auto model = bins.find(key);
      if (model != bins.end()) {
        auto values = assignments(words);
        PreparedInstance instance;
        instance.subckt = block->name;
        instance.instance = words[0];
        instance.model = target;
        for (auto [name, target_value] : {std::pair<const char*, double*>{"w", &instance.w}, {"l", &instance.l}}) {
          auto found = values.find(name);
          if (found == values.end())
            throw InputError(kit_netlist, card.line, words[0] + " of " + target + " has no " + name + "=");
          if (!parse_double(found->second, *target_value))
            throw InputError(kit_netlist, card.line,
                             std::string(name) + "= of " + words[0] + " is not a number: " + found->second);
        }
        bool inside = std::any_of(model->second.begin(), model->second.end(), [&](const Bin& bin) {
          return bin.holds(instance.w * kScale, instance.l * kScale);
        });
        if (!inside) {
          instance.new_model = widened_name(library.at(key).name);
          repoint(lines, card, target, instance.new_model);
          by_model[key].push_back(instance);
          prepared.edits.push_back(instance);
        }
        continue;
      }
      if (seen.count(key)) continue;
      auto child = netlist.find(key);
      if (child == netlist.end()) {
        if (is_kit_device(target)) continue;  // from the model library
        throw InputError(kit_netlist, card.line,
                         "subcircuit " + target + " used by " + words[0] + " in " + block->name + " is defined nowhere");
      }
      seen.insert(key);
      queue.push_back(&child->second);
    }
    written[lower(block->name)] = std::move(lines);
  }

  std::ostringstream out;
  out << "* " << cell << " prepared for ngspice\n"
      << "* Generated by cupring from the kit netlist\n"
      << "*   " << kit_netlist << "\n"
      << "* and the model file\n"
      << "*   " << model_file << "\n"
      << "* Instances of a model subcircuit outside every bin of that model are\n"
      << "* pointed to a copy of the model whose first bin is widened to hold them.\n";
  if (prepared.edits.empty()) out << "* No instance lies outside the bins of its model.\n";
  for (const auto& edit : prepared.edits)
    out << "*   " << edit.subckt << " " << edit.instance << " w=" << format_number(edit.w)
        << " l=" << format_number(edit.l) << " " << edit.model << " -> " << edit.new_model << "\n";
  out << "* Do not edit: rerun cupring prepare_netlist instead.\n\n";

  for (const auto& [key, edits] : by_model) out << widened_copy(library.at(key), model_file, bins.at(key), edits) << "\n";

  for (const Block* block : used) {
    prepared.subckts.push_back(block->name);
    for (const auto& line : written.at(lower(block->name))) out << line << "\n";
    out << "\n";
  }

  write_file(output, out.str());
  return prepared;
}

}  // namespace cupring
