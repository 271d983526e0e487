// ============================================================
// SpiceReader.h  Subcircuits and cards of a SPICE netlist
// ============================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace cupring {

// One SPICE card: a line and its `+` continuations, comment lines skipped.
struct Card {
  size_t first = 0;  // index of its first physical line in the lines it was read from
  size_t last = 0;   // index of its last physical line
  int line = 0;      // line number of its first physical line in the file
  std::string text;  // physical lines joined, `+` removed
};

// `.subckt NAME ...` to `.ends`, physical lines kept as written.
struct Block {
  std::string name;
  int line = 0;                    // line number of the .subckt line
  std::vector<std::string> lines;  // .subckt line to .ends line
  std::vector<Card> cards;
};

bool starts_with_word(const std::string& trimmed, const std::string& keyword);
bool is_comment(const std::string& trimmed);
bool is_identifier_char(char c);

// Cards of `lines`, whose first line is line `first_line` of its file.
std::vector<Card> cards_of(const std::vector<std::string>& lines, int first_line);

// Every subcircuit of a file, keyed by lower-case name. Lines outside
// subcircuits (options, parameters, top-level models) are ignored. Throws
// InputError naming `what` when the file cannot be read.
std::map<std::string, Block> read_blocks(const std::string& path, const std::string& what);

// Words of a card with `key = value` written as one word `key=value`;
// `{...}` and `'...'` stay whole.
std::vector<std::string> card_words(const std::string& text);

bool is_assignment(const std::string& word);

// Name of the subcircuit an X card instantiates: its last word that is not key=value.
std::string instance_target(const std::vector<std::string>& words);

// key (lower case) -> value of every key=value word.
std::map<std::string, std::string> assignments(const std::vector<std::string>& words);

// Whole text as one number, no SPICE scale suffix.
bool parse_double(const std::string& text, double& value);

// Whole text as one number with an optional SPICE scale suffix (10m, 3meg,
// 2.5pF); false for anything else.
bool parse_spice_number(const std::string& text, double& value);

// Replaces every occurrence of `from` (case-insensitive) bounded by
// characters that cannot be part of an identifier.
std::string rename_identifier(const std::string& text, const std::string& from, const std::string& to);

}  // namespace cupring
