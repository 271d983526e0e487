// ============================================================
// Flatten.cpp  Hierarchical netlist walked down from one cell
// ============================================================
#include "netlist/Flatten.h"

#include <cctype>

#include "config/Model.h"
#include "util/Text.h"

namespace cupring {

std::string without_comment(const std::string& text) {
  for (size_t i = 0; i < text.size(); ++i)
    if ((text[i] == '$' || text[i] == ';') && (i == 0 || std::isspace(static_cast<unsigned char>(text[i - 1]))))
      return text.substr(0, i);
  return text;
}

std::string bracketed(std::string name) {
  for (char& c : name) {
    if (c == '<') c = '[';
    if (c == '>') c = ']';
  }
  return name;
}

// Nodes, then model or subcircuit
std::vector<std::string> plain_words(const std::vector<std::string>& words) {
  std::vector<std::string> plain;
  for (size_t i = 1; i < words.size(); ++i)
    if (!is_assignment(words[i])) plain.push_back(words[i]);
  return plain;
}

bool is_mos(const std::string& model, size_t nodes) {
  return nodes == 4 && lower(model).find("fet") != std::string::npos;
}

std::string with_target(const std::string& text, const std::string& target) {
  auto words = card_words(without_comment(text));
  for (size_t i = words.size(); i-- > 1;)
    if (!is_assignment(words[i])) {
      words[i] = target;
      break;
    }
  return join(words, " ");
}

bool is_hierarchy(const Blocks& blocks, const std::string& key) {
  auto found = blocks.find(key);
  if (found == blocks.end()) return false;
  for (const Card& card : found->second.cards)
    if (!card.text.empty() && std::tolower(static_cast<unsigned char>(card.text[0])) == 'm') return false;
  return true;
}

std::vector<std::string> ports_of(const Block& block) {
  std::vector<std::string> ports;
  auto words = card_words(block.cards.front().text);
  for (size_t i = 2; i < words.size(); ++i)
    if (!is_assignment(words[i]) && lower(words[i]) != "params:") ports.push_back(words[i]);
  return ports;
}

namespace {

class Flattener {
public:
  Flattener(FlatNetlist& flat, bool sources_too) : flat_(flat), sources_too_(sources_too) {}

  void walk(int placement, const std::string& prefix, std::map<std::string, int> locals) {
    const Block& block = flat_.blocks.at(flat_.placements[placement].key);
    auto net_of = [&](const std::string& name, int line) {
      if (name == "0") return kGround;
      std::string key = lower(name);
      auto found = locals.find(key);
      if (found != locals.end()) return found->second;
      std::string flat_name = prefix + bracketed(name);
      if (flat_.index.count(lower(flat_name)))
        throw InputError(flat_.file, line, "net " + name + " of " + block.name + " flattens to " + flat_name +
                                               ", which another net has too");
      int id = static_cast<int>(flat_.names.size());
      flat_.names.push_back(flat_name);
      flat_.index[lower(flat_name)] = id;
      flat_.level.push_back(placement);
      flat_.local.push_back(name);
      flat_.placements[placement].locals.push_back(id);
      locals[key] = id;
      return id;
    };
    if (placement == 0)
      for (const auto& port : ports_of(block)) net_of(port, block.line);

    for (size_t c = 0; c < block.cards.size(); ++c) {
      const Card& card = block.cards[c];
      if (card.text.empty() || card.text[0] == '.') continue;
      auto words = card_words(without_comment(card.text));
      auto plain = plain_words(words);
      char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
      std::string path = flat_.placements[placement].path;
      path += (path.empty() ? "" : "/") + words[0];

      if (kind == 'x') {
        if (plain.empty()) throw InputError(flat_.file, card.line, words[0] + " names no subcircuit");
        std::string target = plain.back();
        plain.pop_back();
        std::string key = lower(target);
        if (is_hierarchy(flat_.blocks, key)) {
          auto ports = ports_of(flat_.blocks.at(key));
          if (ports.size() != plain.size())
            throw InputError(flat_.file, card.line,
                             words[0] + " gives " + std::to_string(plain.size()) + " nodes to " + target +
                                 ", which has " + std::to_string(ports.size()) + " ports");
          std::map<std::string, int> bound;
          for (size_t i = 0; i < ports.size(); ++i) bound[lower(ports[i])] = net_of(plain[i], card.line);
          Placement child;
          child.key = key;
          child.card = c;
          child.path = path;
          child.parent = placement;
          child.depth = flat_.placements[placement].depth + 1;
          int id = static_cast<int>(flat_.placements.size());
          flat_.placements.push_back(child);
          flat_.placements[placement].children.push_back(id);
          walk(id, prefix + lower(bracketed(words[0])) + "_", bound);
          continue;
        }
        add_device(words, kind, key, plain, placement, c, card.line, path, net_of);
      } else if (kind == 'r') {
        if (plain.size() < 3) throw InputError(flat_.file, card.line, words[0] + " needs two nodes and a value");
        double value = 0.0;
        std::string model = parse_spice_number(plain[2], value) ? "" : lower(plain[2]);
        plain.resize(2);
        add_device(words, kind, model, plain, placement, c, card.line, path, net_of);
      } else if (kind == 'c') {
        if (plain.size() < 3) throw InputError(flat_.file, card.line, "capacitor " + words[0] + " has no value");
        Capacitor capacitor;
        capacitor.name = words[0];
        if (!parse_capacitance(plain[2], capacitor.value))
          throw InputError(flat_.file, card.line,
                           "capacitor " + words[0] + " value '" + plain[2] + "' is no number");
        capacitor.first = net_of(plain[0], card.line);
        capacitor.second = net_of(plain[1], card.line);
        capacitor.placement = placement;
        capacitor.card = c;
        flat_.capacitors.push_back(capacitor);
      } else if (sources_too_ && std::string("vieg").find(kind) != std::string::npos) {
        // Sources by value: E and G name two controlling nodes after their own two
        size_t nodes = kind == 'e' || kind == 'g' ? 4 : 2;
        if (plain.size() < nodes) throw InputError(flat_.file, card.line, words[0] + " needs " + std::to_string(nodes) + " nodes");
        plain.resize(nodes);
        add_device(words, kind, "", plain, placement, c, card.line, path, net_of);
      } else if (sources_too_ && kind == 'b') {
        // Only its two nodes are wired; the nets its expression reads are not
        if (plain.size() < 2 || words.size() < 4) throw InputError(flat_.file, card.line, words[0] + " needs two nodes and v= or i=");
        std::string model = lower(words[3]).rfind("i=", 0) == 0 ? "i" : "v";
        plain.resize(2);
        add_device(words, kind, model, plain, placement, c, card.line, path, net_of);
      } else if (sources_too_ && std::string("dlm").find(kind) != std::string::npos) {
        size_t nodes = kind == 'm' ? 4 : 2;
        if (plain.size() < nodes + 1)
          throw InputError(flat_.file, card.line, words[0] + " needs " + std::to_string(nodes) + " nodes and a model or value");
        std::string model = kind == 'l' ? "" : lower(plain[nodes]);
        plain.resize(nodes);
        add_device(words, kind, model, plain, placement, c, card.line, path, net_of);
      } else {
        throw InputError(flat_.file, card.line,
                         words[0] + (sources_too_ ? ": only X, R, C, V, I, E, G, B, D, L and M cards are read here"
                                                  : ": only X, R and C cards are read here"));
      }
    }
  }

private:
  template <typename NetOf>
  void add_device(const std::vector<std::string>& words, char kind, const std::string& model,
                  const std::vector<std::string>& nodes, int placement, size_t card, int line,
                  const std::string& path, NetOf& net_of) {
    Device device;
    device.name = words[0];
    device.path = path;
    device.kind = kind;
    device.model = model;
    for (const auto& node : nodes) device.nets.push_back(net_of(node, line));
    device.values = assignments(words);
    device.line = line;
    device.placement = placement;
    device.card = card;
    flat_.device_at[lower(path)] = flat_.devices.size();
    flat_.devices.push_back(device);
  }

  FlatNetlist& flat_;
  bool sources_too_ = false;
};

}  // namespace

FlatNetlist flatten(const std::string& path, const std::string& what, const std::string& cell, bool sources_too) {
  FlatNetlist flat;
  flat.file = path;
  flat.blocks = read_blocks(path, what);
  std::string key = lower(cell);
  if (!flat.blocks.count(key)) throw InputError(path, 0, "the " + what + " has no .subckt " + cell);
  Placement top;
  top.key = key;
  flat.placements.push_back(top);
  Flattener(flat, sources_too).walk(0, "", {});
  return flat;
}

}  // namespace cupring
