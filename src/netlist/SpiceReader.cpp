// ============================================================
// SpiceReader.cpp  Subcircuits and cards of a SPICE netlist
// ============================================================
#include "netlist/SpiceReader.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <utility>
#include <vector>

#include "config/Model.h"
#include "util/Text.h"

namespace cupring {

bool starts_with_word(const std::string& trimmed, const std::string& keyword) {
  if (trimmed.size() < keyword.size() || lower(trimmed.substr(0, keyword.size())) != keyword) return false;
  return trimmed.size() == keyword.size() || std::isspace(static_cast<unsigned char>(trimmed[keyword.size()]));
}

bool is_comment(const std::string& trimmed) { return trimmed.empty() || trimmed[0] == '*'; }

std::vector<Card> cards_of(const std::vector<std::string>& lines, int first_line) {
  std::vector<Card> cards;
  for (size_t i = 0; i < lines.size(); ++i) {
    std::string trimmed = trim(lines[i]);
    if (is_comment(trimmed)) continue;
    if (trimmed[0] == '+' && !cards.empty()) {
      cards.back().text += " " + trimmed.substr(1);
      cards.back().last = i;
      continue;
    }
    Card card;
    card.first = card.last = i;
    card.line = first_line + static_cast<int>(i);
    card.text = trimmed[0] == '+' ? trimmed.substr(1) : trimmed;
    cards.push_back(card);
  }
  return cards;
}

// Every subcircuit of a file, keyed by lower-case name. Lines outside
// subcircuits (options, parameters, top-level models) are ignored.
std::map<std::string, Block> read_blocks(const std::string& path, const std::string& what) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot read " + what);

  std::map<std::string, Block> blocks;
  Block block;
  bool inside = false;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::string trimmed = trim(line);
    if (starts_with_word(trimmed, ".subckt")) {
      if (inside) throw InputError(path, number, ".subckt inside .subckt " + block.name);
      auto words = split_words(trimmed);
      if (words.size() < 2) throw InputError(path, number, ".subckt without a name");
      block = Block();
      block.name = words[1];
      block.line = number;
      inside = true;
    }
    if (!inside) continue;
    block.lines.push_back(line);
    if (starts_with_word(trimmed, ".ends")) {
      block.cards = cards_of(block.lines, block.line);
      std::string key = lower(block.name);
      if (blocks.count(key)) throw InputError(path, block.line, ".subckt " + block.name + " defined twice");
      blocks.emplace(key, std::move(block));
      inside = false;
    }
  }
  if (inside) throw InputError(path, block.line, ".subckt " + block.name + " has no .ends");
  return blocks;
}

// Words of a card with `key = value` written as one word `key=value`;
// `{...}` and `'...'` stay whole.
std::vector<std::string> card_words(const std::string& text) {
  std::vector<std::string> raw;
  std::string word;
  int depth = 0;
  bool quoted = false;
  auto flush = [&] {
    if (!word.empty()) raw.push_back(word);
    word.clear();
  };
  for (char c : text) {
    if (c == '\'' && depth == 0) quoted = !quoted;
    if (!quoted) {
      if (c == '{') ++depth;
      if (c == '}' && depth > 0) --depth;
    }
    bool grouped = quoted || depth > 0;
    if (!grouped && std::isspace(static_cast<unsigned char>(c))) {
      flush();
    } else if (!grouped && c == '=') {
      flush();
      raw.push_back("=");
    } else {
      word += c;
    }
  }
  flush();

  std::vector<std::string> words;
  for (size_t i = 0; i < raw.size(); ++i) {
    if (raw[i] == "=" && !words.empty() && i + 1 < raw.size()) {
      words.back() += "=" + raw[++i];
    } else {
      words.push_back(raw[i]);
    }
  }
  return words;
}

bool is_assignment(const std::string& word) { return word.find('=') != std::string::npos; }

// Name of the subcircuit an X card instantiates: its last word that is not key=value.
std::string instance_target(const std::vector<std::string>& words) {
  for (size_t i = words.size(); i > 1; --i)
    if (!is_assignment(words[i - 1])) return words[i - 1];
  return "";
}

// key (lower case) -> value of every key=value word.
std::map<std::string, std::string> assignments(const std::vector<std::string>& words) {
  std::map<std::string, std::string> values;
  for (const auto& word : words) {
    size_t at = word.find('=');
    if (at != std::string::npos) values[lower(word.substr(0, at))] = word.substr(at + 1);
  }
  return values;
}

bool parse_double(const std::string& text, double& value) {
  if (text.empty()) return false;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end && *end == '\0';
}

bool parse_spice_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || !std::isfinite(value)) return false;
  std::string suffix = lower(end);
  if (suffix.empty()) return true;
  static const std::vector<std::pair<std::string, double>> scales{
      {"meg", 1e6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
      {"u", 1e-6},  {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
  for (const auto& [name, scale] : scales) {
    if (suffix.compare(0, name.size(), name) != 0) continue;
    if (!std::all_of(suffix.begin() + static_cast<long>(name.size()), suffix.end(),
                     [](char c) { return std::isalpha(static_cast<unsigned char>(c)); }))
      return false;
    value *= scale;
    return true;
  }
  return false;
}

bool is_identifier_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

// Replaces every occurrence of `from` (case-insensitive) bounded by
// characters that cannot be part of an identifier.
std::string rename_identifier(const std::string& text, const std::string& from, const std::string& to) {
  std::string low = lower(text);
  std::string key = lower(from);
  std::string result;
  size_t at = 0;
  while (true) {
    size_t hit = low.find(key, at);
    while (hit != std::string::npos) {
      bool before = hit == 0 || !is_identifier_char(text[hit - 1]);
      size_t end = hit + key.size();
      bool after = end >= text.size() || !is_identifier_char(text[end]);
      if (before && after) break;
      hit = low.find(key, hit + 1);
    }
    if (hit == std::string::npos) break;
    result += text.substr(at, hit - at) + to;
    at = hit + key.size();
  }
  return result + text.substr(at);
}

}  // namespace cupring
