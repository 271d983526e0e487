// ============================================================
// Reduce.cpp  Lossless capacitor reduction of an extracted netlist
// ============================================================
#include "netlist/Reduce.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <sstream>
#include <vector>

#include "config/Model.h"
#include "netlist/SpiceReader.h"
#include "util/Text.h"

namespace cupring {

namespace {

constexpr Yoctofarads kFemto = 1000000000;  // yF in 1 fF

bool add_exact(Yoctofarads& sum, Yoctofarads value) { return !__builtin_add_overflow(sum, value, &sum); }

// Decimal exponent of a SPICE scale suffix, with an optional trailing F for farads.
bool suffix_exponent(std::string suffix, int& exponent) {
  suffix = lower(suffix);
  static const std::vector<std::pair<std::string, int>> scales{
      {"meg", 6}, {"t", 12}, {"g", 9}, {"k", 3}, {"m", -3}, {"u", -6}, {"n", -9}, {"p", -12}, {"f", -15}, {"a", -18}};
  if (suffix.empty() || suffix == "f") {
    exponent = suffix.empty() ? 0 : -15;
    return true;
  }
  for (const auto& [name, scale] : scales) {
    if (suffix.compare(0, name.size(), name) != 0) continue;
    std::string rest = suffix.substr(name.size());
    if (!rest.empty() && rest != "f") continue;
    exponent = scale;
    return true;
  }
  return false;
}

// Value of a capacitor card without its `$` or `;` comment.
std::string without_comment(const std::string& text) {
  for (size_t i = 0; i < text.size(); ++i)
    if ((text[i] == '$' || text[i] == ';') && (i == 0 || std::isspace(static_cast<unsigned char>(text[i - 1]))))
      return text.substr(0, i);
  return text;
}

bool is_capacitor(const Card& card) {
  return !card.text.empty() && std::tolower(static_cast<unsigned char>(card.text[0])) == 'c';
}

// Capacitors on one pair of nets of one subcircuit
struct Group {
  std::string name;
  std::string first_node;
  std::string second_node;
  Yoctofarads total = 0;
};

}  // namespace

bool parse_capacitance(const std::string& text, Yoctofarads& value) {
  size_t i = 0;
  bool negative = false;
  if (i < text.size() && (text[i] == '+' || text[i] == '-')) negative = text[i++] == '-';

  // Mantissa digits, with the place of the point
  std::string digits;
  int fraction = 0;
  bool point = false;
  for (; i < text.size(); ++i) {
    char c = text[i];
    if (std::isdigit(static_cast<unsigned char>(c))) {
      digits += c;
      if (point) ++fraction;
    } else if (c == '.' && !point) {
      point = true;
    } else {
      break;
    }
  }
  if (digits.empty()) return false;

  int exponent = 0;
  if (i < text.size() && (text[i] == 'e' || text[i] == 'E') && i + 1 < text.size() &&
      (std::isdigit(static_cast<unsigned char>(text[i + 1])) ||
       ((text[i + 1] == '+' || text[i + 1] == '-') && i + 2 < text.size() &&
        std::isdigit(static_cast<unsigned char>(text[i + 2]))))) {
    size_t used = 0;
    exponent = std::stoi(text.substr(i + 1), &used);
    i += 1 + used;
  }
  int scale = 0;
  if (!suffix_exponent(text.substr(i), scale)) return false;

  // Whole number of yF
  size_t lead = digits.find_first_not_of('0');
  if (lead == std::string::npos) {
    value = 0;
    return true;
  }
  digits = digits.substr(lead);
  int power = exponent + scale + 24 - fraction;
  while (power < 0 && digits.size() > 1 && digits.back() == '0') {
    digits.pop_back();
    ++power;
  }
  if (power < 0 || digits.size() + static_cast<size_t>(power) > 18) return false;
  Yoctofarads result = 0;
  for (char c : digits) result = result * 10 + (c - '0');
  for (int k = 0; k < power; ++k) result *= 10;
  value = negative ? -result : result;
  return true;
}

std::string capacitance_text(Yoctofarads value) {
  if (value == 0) return "0";
  std::string sign = value < 0 ? "-" : "";
  Yoctofarads magnitude = value < 0 ? -value : value;
  std::string whole = std::to_string(magnitude / kFemto);
  std::string part = std::to_string(magnitude % kFemto);
  part = std::string(9 - part.size(), '0') + part;
  while (!part.empty() && part.back() == '0') part.pop_back();
  return sign + whole + (part.empty() ? "" : "." + part) + "f";
}

ReducedNetlist reduce_capacitors(const std::string& input, const std::string& output) {
  std::string text;
  try {
    text = read_file(input);
  } catch (const std::exception&) {
    throw InputError(input, 0, "cannot read the extracted netlist");
  }
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  std::vector<Card> cards = cards_of(lines, 1);

  // Groups by subcircuit and unordered pair of nets
  ReducedNetlist reduced;
  reduced.path = output;
  std::vector<Group> groups;
  std::map<std::string, size_t> index;         // key -> group
  std::map<size_t, size_t> leader;             // card -> group it is written as
  std::vector<bool> dropped(lines.size(), false);
  std::string scope;
  for (size_t c = 0; c < cards.size(); ++c) {
    const Card& card = cards[c];
    if (starts_with_word(card.text, ".subckt")) {
      auto words = split_words(card.text);
      scope = words.size() > 1 ? lower(words[1]) : "";
      continue;
    }
    if (starts_with_word(card.text, ".ends")) scope.clear();
    if (!is_capacitor(card)) continue;

    auto words = split_words(without_comment(card.text));
    if (words.size() < 4) throw InputError(input, card.line, "capacitor " + words[0] + " has no value");
    if (words.size() > 4)
      throw InputError(input, card.line, "capacitor " + words[0] + " has more than two nets and a value: " + words[4]);
    Yoctofarads value = 0;
    if (!parse_capacitance(words[3], value))
      throw InputError(input, card.line, "capacitor " + words[0] + " value '" + words[3] + "' is no number");
    ++reduced.before;
    if (!add_exact(reduced.total_before, value)) throw InputError(input, card.line, "total capacitance overflows");

    for (size_t k = card.first; k <= card.last; ++k) dropped[k] = true;
    if (value == 0) {
      ++reduced.zero;
      continue;
    }
    std::string a = lower(words[1]);
    std::string b = lower(words[2]);
    std::string key = scope + '\n' + std::min(a, b) + '\n' + std::max(a, b);
    auto found = index.find(key);
    if (found == index.end()) {
      index[key] = groups.size();
      leader[c] = groups.size();
      groups.push_back({words[0], words[1], words[2], value});
    } else {
      ++reduced.merged;
      if (!add_exact(groups[found->second].total, value)) throw InputError(input, card.line, "capacitance overflows");
    }
  }

  // Kept lines, each group written at its first card
  std::map<size_t, size_t> written_at;  // physical line -> group
  for (const auto& [c, g] : leader) written_at[cards[c].first] = g;
  std::ostringstream out;
  for (size_t k = 0; k < lines.size(); ++k) {
    auto at = written_at.find(k);
    if (at != written_at.end()) {
      const Group& group = groups[at->second];
      if (group.total == 0) continue;
      out << group.name << " " << group.first_node << " " << group.second_node << " "
          << capacitance_text(group.total) << "\n";
      ++reduced.after;
      if (!add_exact(reduced.total_after, group.total)) throw InputError(input, 0, "total capacitance overflows");
      continue;
    }
    if (!dropped[k]) out << lines[k] << "\n";
  }
  if (reduced.total_after != reduced.total_before)
    throw InputError(input, 0, "the reduction changed the total capacitance from " +
                                   capacitance_text(reduced.total_before) + " to " +
                                   capacitance_text(reduced.total_after));
  write_file(output, out.str());
  return reduced;
}

}  // namespace cupring
