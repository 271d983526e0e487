// ============================================================
// Annotate.cpp  Prepared netlist back-annotated from its extraction
// ============================================================
#include "netlist/Annotate.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <numeric>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "config/Model.h"
#include "netlist/Flatten.h"
#include "netlist/SpiceReader.h"
#include "util/Text.h"

namespace cupring {

namespace {

constexpr double kNone = std::numeric_limits<double>::quiet_NaN();

bool add_exact(Yoctofarads& sum, Yoctofarads value) { return !__builtin_add_overflow(sum, value, &sum); }

// ------------------------------------------------------------
// Words and numbers
// ------------------------------------------------------------
double parameter(const std::map<std::string, std::string>& values, const std::string& key) {
  auto found = values.find(key);
  double value = 0.0;
  if (found == values.end() || !parse_spice_number(found->second, value)) return kNone;
  return value;
}

bool near(double a, double b) {
  if (std::isnan(a) || std::isnan(b)) return true;
  return std::fabs(a - b) <= 1e-3 * std::max(std::fabs(a), std::fabs(b));
}


// ------------------------------------------------------------
// Extraction
// ------------------------------------------------------------
struct Element {
  std::string name;
  std::string model;  // lower case; empty for a resistor given by value
  std::vector<int> nets;
  int line = 0;
  double w = kNone;
  double l = kNone;
  bool mos = false;
  double ad = 0.0, as = 0.0, pd = 0.0, ps = 0.0;
};

struct Coupling {
  int first = 0;
  int second = 0;
  Yoctofarads value = 0;
};

struct Extraction {
  std::string file;
  std::vector<std::string> names{"0"};
  std::map<std::string, int> index{{"0", kGround}};  // lower-case name -> net
  std::vector<bool> port{false};
  std::vector<Element> elements;
  std::vector<Coupling> capacitors;
  std::vector<std::vector<size_t>> touching{{}};  // net -> elements on it
  long ties = 0;

  int net(const std::string& name) {
    std::string key = lower(name);
    auto found = index.find(key);
    if (found != index.end()) return found->second;
    int id = static_cast<int>(names.size());
    names.push_back(name);
    index[key] = id;
    port.push_back(false);
    touching.emplace_back();
    return id;
  }
};

Extraction read_extraction(const std::string& path, const std::string& cell) {
  Blocks blocks = read_blocks(path, "extracted netlist");
  auto found = blocks.find(lower(cell));
  if (found == blocks.end()) throw InputError(path, 0, "the extracted netlist has no .subckt " + cell);
  const Block& block = found->second;

  Extraction ex;
  ex.file = path;
  for (const auto& port : ports_of(block)) ex.port[static_cast<size_t>(ex.net(port))] = true;

  for (const Card& card : block.cards) {
    if (card.text.empty() || card.text[0] == '.') continue;
    auto words = card_words(without_comment(card.text));
    auto plain = plain_words(words);
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));

    // Capacitors between two nets
    if (kind == 'c') {
      if (plain.size() < 3) throw InputError(path, card.line, "capacitor " + words[0] + " has no value");
      Coupling capacitor;
      if (!parse_capacitance(plain[2], capacitor.value))
        throw InputError(path, card.line, "capacitor " + words[0] + " value '" + plain[2] + "' is no number");
      capacitor.first = ex.net(plain[0]);
      capacitor.second = ex.net(plain[1]);
      ex.capacitors.push_back(capacitor);
      continue;
    }

    // Devices and resistors
    Element element;
    element.name = words[0];
    element.line = card.line;
    if (kind == 'x') {
      if (plain.size() < 2) throw InputError(path, card.line, words[0] + " needs nodes and a model");
      element.model = lower(plain.back());
      plain.pop_back();
    } else if (kind == 'r') {
      if (plain.size() < 3) throw InputError(path, card.line, words[0] + " needs two nodes and a value");
      double value = 0.0;
      bool by_value = parse_spice_number(plain[2], value);
      element.model = by_value ? "" : lower(plain[2]);
      plain.resize(2);
      // Floating pieces are held to node 0 through a huge resistor, which the
      // schematic does not have; such a tie joins nothing.
      if (by_value && (plain[0] == "0" || plain[1] == "0")) {
        ++ex.ties;
        continue;
      }
    } else {
      throw InputError(path, card.line, words[0] + ": only X, R and C cards are read in the extraction");
    }
    for (const auto& node : plain) element.nets.push_back(ex.net(node));
    auto values = assignments(words);
    element.w = parameter(values, "w");
    element.l = parameter(values, "l");
    element.mos = is_mos(element.model, element.nets.size());
    if (element.mos) {
      for (auto [key, field] : {std::pair<const char*, double*>{"ad", &element.ad},
                                {"as", &element.as}, {"pd", &element.pd}, {"ps", &element.ps}}) {
        *field = parameter(values, key);
        if (std::isnan(*field)) throw InputError(path, card.line, words[0] + " has no " + key + "= number");
      }
    }
    size_t index = ex.elements.size();
    for (int net : element.nets)
      if (net != kGround && (ex.touching[static_cast<size_t>(net)].empty() ||
                             ex.touching[static_cast<size_t>(net)].back() != index))
        ex.touching[static_cast<size_t>(net)].push_back(index);
    ex.elements.push_back(element);
  }
  return ex;
}

// ------------------------------------------------------------
// Net mapping
// ------------------------------------------------------------
enum class Found { none, name, letter_case, propagation, elimination, choice };

struct Mapping {
  std::vector<int> to;  // extracted net -> schematic net, -1 while unknown
  std::vector<Found> how;
  std::vector<bool> taken;  // schematic nets reached
  std::map<int, std::vector<int>> domain;  // unknown net -> schematic nets still possible
  std::set<int> dead;                      // unknown nets left without a candidate

  void set(int net, int target, Found found) {
    to[static_cast<size_t>(net)] = target;
    how[static_cast<size_t>(net)] = found;
    taken[static_cast<size_t>(target)] = true;
    domain.erase(net);
  }
  bool known(int net) const { return to[static_cast<size_t>(net)] >= 0; }
};

struct Choice {
  int net = 0;
  int target = 0;
  std::vector<int> among;
};

// Drain and source, or the two ends of a resistor, either way round
const std::vector<std::vector<size_t>>& orders(const Element& element) {
  static const std::vector<std::vector<size_t>> mos{{0, 1, 2, 3}, {2, 1, 0, 3}};
  static const std::vector<std::vector<size_t>> two{{0, 1}, {1, 0}};
  static std::map<size_t, std::vector<std::vector<size_t>>> straight;
  if (element.mos) return mos;
  if (element.nets.size() == 2) return two;
  auto& order = straight[element.nets.size()];
  if (order.empty()) {
    order.emplace_back(element.nets.size());
    std::iota(order[0].begin(), order[0].end(), size_t{0});
  }
  return order;
}

class Mapper {
public:
  Mapper(const Extraction& ex, const FlatNetlist& schematic) : ex_(ex), schematic_(schematic) {
    size_t nets = ex.names.size();
    map_.to.assign(nets, -1);
    map_.how.assign(nets, Found::none);
    map_.taken.assign(schematic.names.size(), false);
    map_.set(kGround, kGround, Found::name);

    // Candidates by model and node count, then by size
    std::map<std::pair<std::string, size_t>, std::vector<size_t>> by_model;
    for (size_t d = 0; d < schematic.devices.size(); ++d)
      by_model[{schematic.devices[d].model, schematic.devices[d].nets.size()}].push_back(d);
    for (const Element& element : ex.elements) {
      auto found = by_model.find({element.model, element.nets.size()});
      candidates_.push_back(found == by_model.end() ? std::vector<size_t>{} : found->second);
      std::vector<size_t> alike;
      for (size_t d : candidates_.back()) {
        const auto& values = schematic.devices[d].values;
        bool same = near(element.l, parameter(values, "l")) &&
                    (element.mos || near(element.w, parameter(values, "w")));
        if (same) alike.push_back(d);
      }
      compatible_.push_back(alike);
    }
  }

  void by_name() {
    for (size_t net = 1; net < ex_.names.size(); ++net) {
      auto found = schematic_.index.find(lower(ex_.names[net]));
      if (found == schematic_.index.end()) continue;
      bool exact = schematic_.names[static_cast<size_t>(found->second)] == ex_.names[net];
      map_.set(static_cast<int>(net), found->second, exact ? Found::name : Found::letter_case);
    }
  }

  // Nets every matching device agrees on
  void by_propagation() {
    for (bool changed = true; changed;) {
      changed = false;
      for (size_t e = 0; e < ex_.elements.size(); ++e) {
        std::map<int, std::set<int>> values;
        for (size_t d : candidates_[e])
          for (const auto& order : orders(ex_.elements[e])) {
            std::vector<std::pair<int, int>> given;
            if (!fits(map_, e, d, order, false, given)) continue;
            for (const auto& [net, target] : given) values[net].insert(target);
          }
        for (const auto& [net, targets] : values)
          if (targets.size() == 1 && !map_.known(net)) {
            map_.set(net, *targets.begin(), Found::propagation);
            changed = true;
          }
      }
    }
  }

  // Nets left with one candidate by all their elements together. No rule can
  // tell interchangeable nets apart (two open link halves on one net, say), so
  // the first candidate by name is taken and the elimination runs again.
  void by_elimination() {
    for (std::optional<int> stuck = eliminate(map_); stuck; stuck = eliminate(map_)) {
      map_.dead.insert(*stuck);
      map_.domain.erase(*stuck);
    }
    while (true) {
      int pick = -1;
      for (const auto& [net, targets] : map_.domain) {
        if (pick < 0) {
          pick = net;
          continue;
        }
        const auto& best = map_.domain.at(pick);
        if (targets.size() < best.size() ||
            (targets.size() == best.size() && ex_.names[static_cast<size_t>(net)] < ex_.names[static_cast<size_t>(pick)]))
          pick = net;
      }
      if (pick < 0) break;

      std::vector<int> among = map_.domain.at(pick);
      std::sort(among.begin(), among.end(), [&](int a, int b) {
        return schematic_.names[static_cast<size_t>(a)] < schematic_.names[static_cast<size_t>(b)];
      });
      bool placed = false;
      for (int target : among) {
        Mapping trial = map_;
        trial.set(pick, target, Found::choice);
        if (eliminate(trial)) continue;
        map_ = std::move(trial);
        choices_.push_back({pick, target, among});
        placed = true;
        break;
      }
      if (!placed) {
        map_.dead.insert(pick);
        map_.domain.erase(pick);
      }
    }
  }

  const Mapping& mapping() const { return map_; }
  const std::vector<Choice>& choices() const { return choices_; }

private:
  // Schematic nets device d gives the unknown nets of element e
  bool fits(const Mapping& map, size_t e, size_t d, const std::vector<size_t>& order, bool strict,
            std::vector<std::pair<int, int>>& given) const {
    const Element& element = ex_.elements[e];
    const Device& device = schematic_.devices[d];
    given.clear();
    for (size_t i = 0; i < element.nets.size(); ++i) {
      int net = element.nets[i];
      int target = device.nets[order[i]];
      if (map.known(net)) {
        if (map.to[static_cast<size_t>(net)] != target) return false;
        continue;
      }
      if (strict && map.dead.count(net)) continue;
      for (const auto& [seen, was] : given)
        if (seen == net && was != target) return false;
      if (strict) {
        if (map.taken[static_cast<size_t>(target)]) return false;
        auto domain = map.domain.find(net);
        if (domain != map.domain.end() && !std::binary_search(domain->second.begin(), domain->second.end(), target))
          return false;
      }
      given.push_back({net, target});
    }
    return true;
  }

  // Narrows the domains to a fixed point; returns a net left without a
  // candidate, if any.
  std::optional<int> eliminate(Mapping& map) const {
    for (bool changed = true; changed;) {
      changed = false;
      for (size_t e = 0; e < ex_.elements.size(); ++e) {
        std::map<int, std::set<int>> projection;
        for (int net : ex_.elements[e].nets)
          if (!map.known(net) && !map.dead.count(net)) projection[net];
        if (projection.empty()) continue;
        for (size_t d : compatible_[e])
          for (const auto& order : orders(ex_.elements[e])) {
            std::vector<std::pair<int, int>> given;
            if (!fits(map, e, d, order, true, given)) continue;
            for (const auto& [net, target] : given) projection[net].insert(target);
          }
        for (const auto& [net, targets] : projection) {
          if (map.known(net)) continue;
          std::vector<int> next;
          auto domain = map.domain.find(net);
          if (domain == map.domain.end()) {
            next.assign(targets.begin(), targets.end());
          } else {
            for (int target : domain->second)
              if (targets.count(target)) next.push_back(target);
          }
          next.erase(std::remove_if(next.begin(), next.end(),
                                    [&](int target) { return map.taken[static_cast<size_t>(target)]; }),
                     next.end());
          if (next.empty()) return net;
          if (next.size() == 1) {
            map.set(net, next.front(), Found::elimination);
            changed = true;
          } else if (domain == map.domain.end() || next.size() != domain->second.size()) {
            map.domain[net] = next;
            changed = true;
          }
        }
      }
    }
    return std::nullopt;
  }

  const Extraction& ex_;
  const FlatNetlist& schematic_;
  Mapping map_;
  std::vector<std::vector<size_t>> candidates_;  // per element
  std::vector<std::vector<size_t>> compatible_;
  std::vector<Choice> choices_;
};

// ------------------------------------------------------------
// Junction geometry
// ------------------------------------------------------------
using GroupKey = std::tuple<std::string, int, int, int>;  // model, gate, lower and higher of drain and source

struct Group {
  std::map<int, double> area;
  std::map<int, double> perimeter;
  std::vector<size_t> extracted;
  std::vector<size_t> schematic;
};

GroupKey group_key(const std::string& model, int drain, int gate, int source) {
  return {model, gate, std::min(drain, source), std::max(drain, source)};
}

std::string group_name(const GroupKey& key, const FlatNetlist& schematic) {
  const auto& [model, gate, first, second] = key;
  return model + " gate " + schematic.names[static_cast<size_t>(gate)] + ", drain and source " +
         schematic.names[static_cast<size_t>(first)] + " and " + schematic.names[static_cast<size_t>(second)];
}

double device_value(const Device& device, const std::string& key, const std::string& file) {
  auto found = device.values.find(key);
  if (found == device.values.end()) return 1.0;
  double value = 0.0;
  if (!parse_spice_number(found->second, value))
    throw InputError(file, device.line, device.name + " " + key + "=" + found->second + " is no number");
  return value;
}

// ------------------------------------------------------------
// Annotation of each placement
// ------------------------------------------------------------
struct Annotation {
  std::vector<std::pair<std::string, Yoctofarads>> capacitors;  // local net, value
  std::map<size_t, std::string> geometry;                       // card -> ad=.. as=.. pd=.. ps=..
  std::map<size_t, std::string> children;                       // X card -> subcircuit it places

  std::string signature() const {
    std::ostringstream text;
    for (const auto& [net, value] : capacitors) text << "C " << lower(net) << " " << value << "\n";
    for (const auto& [card, words] : geometry) text << "G " << card << " " << words << "\n";
    for (const auto& [card, name] : children) text << "X " << card << " " << lower(name) << "\n";
    return text.str();
  }
};

struct Variant {
  std::string name;
  int placement = 0;  // first placement written as this variant
};

std::string card_with_geometry(const std::string& text, const std::string& geometry) {
  std::vector<std::string> kept;
  for (const auto& word : card_words(without_comment(text))) {
    size_t eq = word.find('=');
    std::string key = eq == std::string::npos ? "" : lower(word.substr(0, eq));
    if (key != "ad" && key != "as" && key != "pd" && key != "ps") kept.push_back(word);
  }
  return join(kept, " ") + " " + geometry;
}

std::vector<std::string> variant_lines(const Block& block, const Annotation& annotation, const std::string& name) {
  std::set<std::string> names;
  for (const Card& card : block.cards) names.insert(lower(split_words(card.text)[0]));
  std::map<size_t, size_t> card_at;  // first physical line -> card
  for (size_t c = 0; c < block.cards.size(); ++c) card_at[block.cards[c].first] = c;

  std::vector<std::string> lines;
  for (size_t i = 0; i < block.lines.size(); ++i) {
    auto at = card_at.find(i);
    if (at == card_at.end()) {
      lines.push_back(block.lines[i]);
      continue;
    }
    size_t c = at->second;
    const Card& card = block.cards[c];
    if (c == 0) {
      std::string line = block.lines[i];
      size_t where = lower(line).find(lower(block.name));
      lines.push_back(line.substr(0, where) + name + line.substr(where + block.name.size()));
      continue;
    }
    if (starts_with_word(card.text, ".ends")) {
      int k = 0;
      for (const auto& [net, value] : annotation.capacitors) {
        std::string card_name;
        do card_name = "Cann" + std::to_string(++k);
        while (names.count(lower(card_name)));
        lines.push_back(card_name + " " + net + " 0 " + capacitance_text(value));
      }
      lines.push_back(rename_identifier(block.lines[i], block.name, name));
      continue;
    }
    auto geometry = annotation.geometry.find(c);
    auto child = annotation.children.find(c);
    if (geometry != annotation.geometry.end()) {
      lines.push_back(card_with_geometry(card.text, geometry->second));
      i = card.last;
    } else if (child != annotation.children.end() &&
               lower(instance_target(card_words(without_comment(card.text)))) != lower(child->second)) {
      lines.push_back(with_target(card.text, child->second));
      i = card.last;
    } else {
      lines.push_back(block.lines[i]);
    }
  }
  return lines;
}

}  // namespace

// ------------------------------------------------------------
// Entry points
// ------------------------------------------------------------
std::string annotation_summary(const AnnotatedNetlist& annotated) {
  std::ostringstream text;
  text << "wrote " << annotated.path << ": " << annotated.capacitors << " capacitors, "
       << capacitance_text(annotated.annotated_total) << " of " << capacitance_text(annotated.extracted_total)
       << " extracted (" << capacitance_text(annotated.folded_total) << " folded, "
       << capacitance_text(annotated.not_placed_total) << " not placed), " << annotated.copies.size() << " copies, "
       << annotated.mos_devices << " MOS devices in " << annotated.mos_groups << " groups";
  return text.str();
}

void check_conservation(Yoctofarads extracted, Yoctofarads folded, Yoctofarads not_placed, Yoctofarads annotated) {
  Yoctofarads expected = extracted - folded - not_placed;
  if (annotated == expected) return;
  throw std::runtime_error("annotated total " + capacitance_text(annotated) + " differs from the extraction's net total " +
                           capacitance_text(extracted) + " less " + capacitance_text(folded) + " folded and " +
                           capacitance_text(not_placed) + " not placed, " + capacitance_text(expected));
}

AnnotatedNetlist annotate_netlist(const std::string& extracted, const std::string& schematic_path,
                                  const std::string& prepared_path, const std::string& cell,
                                  const std::string& output) {
  Extraction ex = read_extraction(extracted, cell);
  FlatNetlist schematic = flatten(schematic_path, "schematic", cell);
  FlatNetlist prepared = flatten(prepared_path, "prepared netlist", cell);

  AnnotatedNetlist result;
  result.path = output;
  std::string stem = output;
  if (stem.size() > 6 && lower(stem.substr(stem.size() - 6)) == ".spice") stem.resize(stem.size() - 6);
  result.report = stem + ".report.txt";
  result.extracted_nets = static_cast<long>(ex.names.size()) - 1;
  result.ties = ex.ties;

  // ============================================================
  // Nets
  // ============================================================
  Mapper mapper(ex, schematic);
  mapper.by_name();
  mapper.by_propagation();
  mapper.by_elimination();
  const Mapping& map = mapper.mapping();

  std::vector<int> unmapped;
  for (size_t net = 1; net < ex.names.size(); ++net) {
    switch (map.how[net]) {
      case Found::name:        ++result.by_name; break;
      case Found::letter_case: ++result.by_case; break;
      case Found::propagation: ++result.by_propagation; break;
      case Found::elimination: ++result.by_elimination; break;
      case Found::choice:      ++result.chosen; break;
      case Found::none:        if (!ex.touching[net].empty()) unmapped.push_back(static_cast<int>(net)); break;
    }
  }
  if (!unmapped.empty()) {
    std::sort(unmapped.begin(), unmapped.end(),
              [&](int a, int b) { return ex.names[static_cast<size_t>(a)] < ex.names[static_cast<size_t>(b)]; });
    const auto& first = ex.touching[static_cast<size_t>(unmapped.front())];
    std::vector<std::string> elements;
    for (size_t e : first) elements.push_back(ex.elements[e].name);
    std::string message = "extracted net " + ex.names[static_cast<size_t>(unmapped.front())] +
                          " maps to no schematic net; it touches " + join(elements, ", ");
    if (unmapped.size() > 1) {
      std::vector<std::string> others;
      for (size_t i = 1; i < unmapped.size() && i <= 5; ++i) others.push_back(ex.names[static_cast<size_t>(unmapped[i])]);
      message += " (" + std::to_string(unmapped.size() - 1) + " more unmapped: " + join(others, ", ") +
                 (unmapped.size() > 6 ? ", ..." : "") + ")";
    }
    throw InputError(extracted, ex.elements[first.front()].line, message);
  }

  // Schematic nets from several extracted nets
  std::map<int, std::vector<int>> sources;
  for (size_t net = 1; net < ex.names.size(); ++net)
    if (map.to[net] > 0) sources[map.to[net]].push_back(static_cast<int>(net));
  std::vector<std::string> shared;
  for (const auto& [target, nets] : sources) {
    if (nets.size() < 2) continue;
    std::map<int, int> root;
    for (int net : nets) root[net] = net;
    std::function<int(int)> find = [&](int net) { return root[net] == net ? net : root[net] = find(root[net]); };
    // Joined only through resistors drawn with l=0
    for (const Element& element : ex.elements) {
      if (element.nets.size() != 2 || element.model.empty() || element.l != 0.0) continue;
      if (root.count(element.nets[0]) && root.count(element.nets[1]))
        root[find(element.nets[0])] = find(element.nets[1]);
    }
    std::set<int> parts;
    for (int net : nets) parts.insert(find(net));
    if (parts.size() == 1) continue;
    std::vector<std::string> names;
    for (int net : nets) names.push_back(ex.names[static_cast<size_t>(net)]);
    shared.push_back(schematic.names[static_cast<size_t>(target)] + " <- " + join(names, ", "));
  }
  result.shared = static_cast<long>(shared.size());

  // ============================================================
  // Capacitance
  // ============================================================
  std::vector<bool> piece(ex.names.size(), false);
  std::vector<bool> on_capacitor(ex.names.size(), false);
  for (const auto& capacitor : ex.capacitors) {
    on_capacitor[static_cast<size_t>(capacitor.first)] = true;
    on_capacitor[static_cast<size_t>(capacitor.second)] = true;
  }
  for (size_t net = 1; net < ex.names.size(); ++net) {
    piece[net] = on_capacitor[net] && ex.touching[net].empty() && !ex.port[net];
    if (piece[net]) ++result.folded;
  }

  // A coupling capacitor counts fully at each end, except at a folded piece
  std::vector<Yoctofarads> on_net(ex.names.size(), 0);
  for (const auto& capacitor : ex.capacitors)
    for (int end : {capacitor.first, capacitor.second}) {
      if (end == kGround) continue;
      bool fine = add_exact(result.extracted_total, capacitor.value) &&
                  add_exact(piece[static_cast<size_t>(end)] ? result.folded_total : on_net[static_cast<size_t>(end)],
                            capacitor.value);
      if (!fine) throw InputError(extracted, 0, "total capacitance overflows");
    }

  std::map<int, Yoctofarads> on_schematic;
  for (size_t net = 1; net < ex.names.size(); ++net) {
    if (piece[net] || on_net[net] == 0) continue;
    if (map.to[net] < 0)
      throw InputError(extracted, 0, "extracted net " + ex.names[net] + " carries " + capacitance_text(on_net[net]) +
                                         " and maps to no schematic net");
    if (!add_exact(on_schematic[map.to[net]], on_net[net])) throw InputError(extracted, 0, "capacitance overflows");
  }

  std::vector<std::string> not_placed;
  std::map<int, Yoctofarads> on_prepared;
  for (const auto& [target, nets] : sources) {
    Yoctofarads value = on_schematic.count(target) ? on_schematic.at(target) : 0;
    const std::string& name = schematic.names[static_cast<size_t>(target)];
    auto found = prepared.index.find(lower(name));
    if (found == prepared.index.end()) {
      ++result.not_placed;
      result.not_placed_total += value;
      not_placed.push_back(name + " " + capacitance_text(value));
      continue;
    }
    if (value != 0) on_prepared[found->second] += value;
  }

  // ============================================================
  // Junction geometry
  // ============================================================
  std::map<GroupKey, Group> groups;
  for (size_t e = 0; e < ex.elements.size(); ++e) {
    const Element& element = ex.elements[e];
    if (!element.mos) continue;
    int drain = map.to[static_cast<size_t>(element.nets[0])];
    int source = map.to[static_cast<size_t>(element.nets[2])];
    Group& group = groups[group_key(element.model, drain, map.to[static_cast<size_t>(element.nets[1])], source)];
    group.area[drain] += element.ad;
    group.area[source] += element.as;
    group.perimeter[drain] += element.pd;
    group.perimeter[source] += element.ps;
    group.extracted.push_back(e);
  }
  for (size_t d = 0; d < schematic.devices.size(); ++d) {
    const Device& device = schematic.devices[d];
    if (!is_mos(device.model, device.nets.size())) continue;
    groups[group_key(device.model, device.nets[0], device.nets[1], device.nets[2])].schematic.push_back(d);
  }

  std::map<int, std::map<size_t, std::string>> geometry;  // prepared placement -> card -> words
  for (const auto& [key, group] : groups) {
    if (group.schematic.empty()) {
      std::vector<std::string> names;
      for (size_t e : group.extracted) names.push_back(ex.elements[e].name);
      throw InputError(extracted, ex.elements[group.extracted.front()].line,
                       "MOS group " + group_name(key, schematic) + " (" + join(names, ", ") +
                           ") has no device in the schematic");
    }
    if (group.extracted.empty()) {
      const Device& device = schematic.devices[group.schematic.front()];
      throw InputError(schematic_path, device.line,
                       "MOS group " + group_name(key, schematic) + " (" + device.path +
                           (group.schematic.size() > 1 ? " and others" : "") + ") has no device in the extraction");
    }

    // Shares by width, per unit of m
    double total = 0.0;
    for (size_t d : group.schematic) {
      const Device& device = schematic.devices[d];
      total += device_value(device, "w", schematic_path) * device_value(device, "m", schematic_path) *
               device_value(device, "mult", schematic_path);
    }
    for (size_t d : group.schematic) {
      const Device& device = schematic.devices[d];
      double units = device_value(device, "m", schematic_path) * device_value(device, "mult", schematic_path);
      double share = device_value(device, "w", schematic_path) * units / total;
      double scale = share / units;
      int drain = device.nets[0];
      int source = device.nets[2];
      double half = drain == source ? 0.5 : 1.0;
      std::string words = "ad=" + format_number(group.area.at(drain) * scale * half) +
                          " as=" + format_number(group.area.at(source) * scale * half) +
                          " pd=" + format_number(group.perimeter.at(drain) * scale * half) +
                          " ps=" + format_number(group.perimeter.at(source) * scale * half);
      auto found = prepared.device_at.find(lower(device.path));
      if (found == prepared.device_at.end())
        throw InputError(prepared_path, 0, "schematic device " + device.path + " is missing from the prepared netlist");
      const Device& target = prepared.devices[found->second];
      geometry[target.placement][target.card] = words;
      ++result.mos_devices;
    }
  }
  result.mos_groups = static_cast<long>(groups.size());

  // ============================================================
  // Copies, bottom up
  // ============================================================
  std::map<std::string, std::vector<int>> placed;  // subcircuit -> placements, in order
  for (size_t p = 0; p < prepared.placements.size(); ++p) placed[prepared.placements[p].key].push_back(static_cast<int>(p));
  std::map<std::string, int> depth;
  for (const auto& placement : prepared.placements) depth[placement.key] = std::max(depth[placement.key], placement.depth);
  std::vector<std::string> order;
  for (const auto& [key, deepest] : depth) order.push_back(key);
  std::stable_sort(order.begin(), order.end(), [&](const std::string& a, const std::string& b) { return depth[a] > depth[b]; });

  std::vector<Annotation> annotations(prepared.placements.size());
  std::vector<std::string> variant_of(prepared.placements.size());
  std::map<std::string, std::vector<Variant>> variants;
  for (const auto& key : order) {
    std::vector<std::string> signatures;
    for (int p : placed[key]) {
      Annotation& annotation = annotations[static_cast<size_t>(p)];
      for (int net : prepared.placements[static_cast<size_t>(p)].locals) {
        auto value = on_prepared.find(net);
        if (value != on_prepared.end()) annotation.capacitors.push_back({prepared.local[static_cast<size_t>(net)], value->second});
      }
      if (geometry.count(p)) annotation.geometry = geometry.at(p);
      for (int child : prepared.placements[static_cast<size_t>(p)].children)
        annotation.children[prepared.placements[static_cast<size_t>(child)].card] = variant_of[static_cast<size_t>(child)];
      signatures.push_back(annotation.signature());
    }
    std::vector<std::string> distinct;
    for (const auto& signature : signatures)
      if (std::find(distinct.begin(), distinct.end(), signature) == distinct.end()) distinct.push_back(signature);
    const std::string& name = prepared.blocks.at(key).name;
    for (size_t i = 0; i < signatures.size(); ++i) {
      size_t k = static_cast<size_t>(std::find(distinct.begin(), distinct.end(), signatures[i]) - distinct.begin());
      int p = placed[key][i];
      std::string written = distinct.size() == 1 ? name : name + "__ann" + std::to_string(k + 1);
      variant_of[static_cast<size_t>(p)] = written;
      if (variants[key].size() == k) {
        variants[key].push_back({written, p});
        if (distinct.size() > 1) result.copies.push_back(written);
      }
    }
  }

  // ============================================================
  // Netlist
  // ============================================================
  std::vector<std::string> lines;
  {
    std::ifstream in(prepared_path);
    if (!in) throw InputError(prepared_path, 0, "cannot read the prepared netlist");
    for (std::string line; std::getline(in, line);) {
      if (!line.empty() && line.back() == '\r') line.pop_back();
      lines.push_back(line);
    }
  }
  std::map<int, std::string> block_at;  // .subckt line -> subcircuit
  for (const auto& [key, block] : prepared.blocks) block_at[block.line] = key;

  std::ostringstream out;
  out << "* " << cell << " back-annotated from its extraction\n"
      << "* Generated by cupring from the prepared netlist\n"
      << "*   " << prepared_path << "\n"
      << "* the extraction\n"
      << "*   " << extracted << "\n"
      << "* and the schematic it was matched to\n"
      << "*   " << schematic_path << "\n"
      << "* Each net's extracted capacitance is lumped to ground at the level of the\n"
      << "* net (Cann cards), and every MOS device takes ad, as, pd and ps from the\n"
      << "* layout. A subcircuit annotated differently at its placements is written\n"
      << "* once per annotation as NAME__annK.\n"
      << "* Do not edit: rerun cupring annotate_netlist instead.\n";

  // The prepared netlist's own title block gives way to the one above
  size_t start = 0;
  while (start < lines.size() && !lines[start].empty() && lines[start][0] == '*') ++start;
  for (size_t i = start; i < lines.size(); ++i) {
    auto at = block_at.find(static_cast<int>(i) + 1);
    if (at == block_at.end() || !variants.count(at->second)) {
      out << lines[i] << "\n";
      continue;
    }
    const Block& block = prepared.blocks.at(at->second);
    const auto& list = variants.at(at->second);
    for (size_t v = 0; v < list.size(); ++v) {
      if (v > 0) out << "\n";
      for (const auto& line : variant_lines(block, annotations[static_cast<size_t>(list[v].placement)], list[v].name))
        out << line << "\n";
    }
    i += block.lines.size() - 1;
  }
  write_file(output, out.str());

  // ============================================================
  // Read back
  // ============================================================
  try {
    FlatNetlist written = flatten(output, "annotated netlist", cell);
    for (const auto& [key, block] : written.blocks)
      for (const Card& card : block.cards)
        if (lower(card.text.substr(0, 4)) == "cann") ++result.capacitors;
    for (const auto& capacitor : written.capacitors) {
      if (lower(capacitor.name.substr(0, 4)) != "cann") continue;
      if (!add_exact(result.annotated_total, capacitor.value)) throw InputError(output, 0, "total capacitance overflows");
      if (written.level[static_cast<size_t>(capacitor.first)] == 0)
        result.top_nets[written.local[static_cast<size_t>(capacitor.first)]] += capacitor.value;
    }
    check_conservation(result.extracted_total, result.folded_total, result.not_placed_total, result.annotated_total);
  } catch (...) {
    std::filesystem::remove(output);
    throw;
  }

  // ============================================================
  // Report
  // ============================================================
  std::ostringstream report;
  auto row = [&](const std::string& name, const std::string& value) {
    report << "  " << name << std::string(name.size() < 28 ? 28 - name.size() : 1, ' ') << "= " << value << "\n";
  };
  report << cell << " back-annotated from its extraction\n"
         << "  netlist    " << output << "\n"
         << "  extraction " << extracted << "\n"
         << "  schematic  " << schematic_path << "\n"
         << "  prepared   " << prepared_path << "\n\n"
         << "1. Net mapping\n";
  row("extracted_nets", std::to_string(result.extracted_nets));
  row("by_name", std::to_string(result.by_name));
  row("by_case", std::to_string(result.by_case));
  row("by_propagation", std::to_string(result.by_propagation));
  row("by_elimination", std::to_string(result.by_elimination));
  row("chosen_among_equals", std::to_string(result.chosen));
  row("capacitor_only_pieces", std::to_string(result.folded));
  row("float_ties_ignored", std::to_string(result.ties));
  row("shared_schematic_nets", std::to_string(result.shared));
  report << "\n2. Capacitance\n";
  row("extraction_net_total", capacitance_text(result.extracted_total));
  row("fold_total", capacitance_text(result.folded_total));
  row("not_placed_nets", std::to_string(result.not_placed));
  row("not_placed_total", capacitance_text(result.not_placed_total));
  row("annotated_total", capacitance_text(result.annotated_total));
  row("cann_cards", std::to_string(result.capacitors));
  report << "\n3. Junction geometry\n";
  row("mos_groups", std::to_string(result.mos_groups));
  row("mos_devices", std::to_string(result.mos_devices));
  report << "\n4. Copies (" << result.copies.size() << ")\n";
  for (const auto& copy : result.copies) report << "  " << copy << "\n";
  report << "\n5. Nets of the top cell\n";
  for (const auto& [net, value] : result.top_nets) row(net, capacitance_text(value));
  report << "\n6. Not placed\n";
  for (const auto& line : not_placed) report << "  " << line << "\n";
  report << "\n7. Shared schematic nets\n";
  for (const auto& line : shared) report << "  " << line << "\n";
  report << "\n8. Chosen among equals (extracted -> schematic, candidates)\n";
  for (const auto& choice : mapper.choices()) {
    std::vector<std::string> among;
    for (int target : choice.among) among.push_back(schematic.names[static_cast<size_t>(target)]);
    report << "  " << ex.names[static_cast<size_t>(choice.net)] << " -> "
           << schematic.names[static_cast<size_t>(choice.target)] << "  (" << join(among, ", ") << ")\n";
  }
  write_file(result.report, report.str());
  return result;
}

}  // namespace cupring
