// ============================================================
// Domains.cpp  Related power and ground pins from the netlist
// ============================================================
#include "netlist/Domains.h"

#include <algorithm>
#include <cctype>
#include <deque>
#include <fstream>
#include <numeric>
#include <set>
#include <tuple>

#include "config/Model.h"
#include "netlist/SpiceReader.h"
#include "util/Text.h"

namespace cupring {

namespace {

// ------------------------------------------------------------
// Reading
// ------------------------------------------------------------
bool starts_with(const std::string& text, const std::string& prefix) { return text.rfind(prefix, 0) == 0; }


// ------------------------------------------------------------
// Device models
// ------------------------------------------------------------
enum class Polarity { None, N, P };

// Prepare points out-of-bin clamps to cupring_<kit model>_widened.
Polarity fet_polarity(std::string model) {
  model = lower(model);
  const std::string prefix = "cupring_";
  const std::string suffix = "_widened";
  if (starts_with(model, prefix) && model.size() > prefix.size() + suffix.size() &&
      model.compare(model.size() - suffix.size(), suffix.size(), suffix) == 0)
    model = model.substr(prefix.size(), model.size() - prefix.size() - suffix.size());
  if (starts_with(model, "sky130_fd_pr__nfet_") || starts_with(model, "sky130_fd_pr__esd_nfet_")) return Polarity::N;
  if (starts_with(model, "sky130_fd_pr__pfet_") || starts_with(model, "sky130_fd_pr__esd_pfet_")) return Polarity::P;
  return Polarity::None;
}

bool is_resistor(const std::string& model) { return starts_with(lower(model), "sky130_fd_pr__res_"); }

bool is_kit_model(const std::string& model) { return starts_with(lower(model), "sky130_fd_pr__"); }

// ------------------------------------------------------------
// Flattening
// ------------------------------------------------------------
struct Fet {
  Polarity polarity = Polarity::None;
  int drain = 0;
  int gate = 0;
  int source = 0;
};

struct FlatCell {
  std::map<std::string, int> ids;  // lower-case hierarchical net name -> net
  std::vector<Fet> fets;
  std::vector<std::pair<int, int>> resistors;
};

class Flattener {
public:
  explicit Flattener(const Netlist& netlist) : netlist_(netlist) {}

  FlatCell flatten(const SpiceSubckt& top) {
    std::vector<int> ports;
    for (const auto& port : top.ports) ports.push_back(net(port));
    expand(top, ports, "");
    return std::move(cell_);
  }

private:
  int net(const std::string& name) {
    auto [at, added] = cell_.ids.emplace(lower(name), static_cast<int>(cell_.ids.size()));
    return at->second;
  }

  [[noreturn]] void fail(const SpiceCard& card, const std::string& message) const {
    throw InputError(netlist_.path, card.line, message);
  }

  void expand(const SpiceSubckt& subckt, const std::vector<int>& port_nets, const std::string& prefix) {
    std::map<std::string, int> ports;
    for (size_t i = 0; i < subckt.ports.size(); ++i) {
      auto [at, added] = ports.emplace(lower(subckt.ports[i]), port_nets[i]);
      if (!added && at->second != port_nets[i]) cell_.resistors.push_back({at->second, port_nets[i]});
    }
    auto local = [&](const std::string& name) {
      auto port = ports.find(lower(name));
      return port != ports.end() ? port->second : net(prefix + name);
    };

    for (const auto& card : subckt.cards) {
      const auto& words = card.words;
      char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));

      if (kind == 'r') {
        if (words.size() < 3) fail(card, "resistor " + words[0] + " needs two nets");
        cell_.resistors.push_back({local(words[1]), local(words[2])});
        continue;
      }
      if (kind != 'x') continue;

      // Instance: nets, then the subcircuit name, then key=value words
      size_t target = words.size();
      while (target > 1 && is_assignment(words[target - 1])) --target;
      if (target < 3) fail(card, "instance " + words[0] + " needs nets and a subcircuit name");
      const std::string& model = words[--target];
      std::vector<int> nets;
      for (size_t i = 1; i < target; ++i) nets.push_back(local(words[i]));

      Polarity polarity = fet_polarity(model);
      if (polarity != Polarity::None) {
        if (nets.size() != 4)
          fail(card, "transistor " + words[0] + " of " + model + " needs d g s b, has " +
                         std::to_string(nets.size()) + " nets");
        cell_.fets.push_back({polarity, nets[0], nets[1], nets[2]});
        continue;
      }
      if (is_resistor(model)) {
        if (nets.size() < 2) fail(card, "resistor " + words[0] + " of " + model + " needs two nets");
        cell_.resistors.push_back({nets[0], nets[1]});
        continue;
      }
      auto child = netlist_.subckts.find(lower(model));
      if (child == netlist_.subckts.end()) {
        if (is_kit_model(model)) continue;  // diodes, capacitors
        fail(card, "subcircuit " + model + " used by " + words[0] + " in " + subckt.name + " is defined nowhere");
      }
      if (child->second.ports.size() != nets.size())
        fail(card, "instance " + words[0] + " has " + std::to_string(nets.size()) + " nets, " + model + " has " +
                       std::to_string(child->second.ports.size()) + " ports");
      if (std::find(stack_.begin(), stack_.end(), &child->second) != stack_.end())
        fail(card, "subcircuit " + model + " instantiates itself");
      stack_.push_back(&child->second);
      expand(child->second, nets, prefix + words[0] + "/");
      stack_.pop_back();
    }
  }

  const Netlist& netlist_;
  FlatCell cell_;
  std::vector<const SpiceSubckt*> stack_;
};

// ------------------------------------------------------------
// Nets joined by resistors
// ------------------------------------------------------------
class Groups {
public:
  Groups(size_t nets, const std::vector<std::pair<int, int>>& resistors) : parent_(nets) {
    std::iota(parent_.begin(), parent_.end(), 0);
    for (auto [a, b] : resistors) parent_[root(a)] = root(b);
  }

  int root(int net) {
    while (parent_[net] != net) net = parent_[net] = parent_[parent_[net]];
    return net;
  }

private:
  std::vector<int> parent_;
};

std::string count_word(size_t count) {
  static const char* words[] = {"no", "one", "two", "three", "four", "five", "six"};
  return count < 7 ? words[count] : std::to_string(count);
}

std::string joined(const std::set<std::string>& names) {
  std::string text;
  for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
  return text;
}

}  // namespace

// ============================================================
// Netlist
// ============================================================
Netlist read_netlist(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot read netlist");

  Netlist netlist;
  netlist.path = path;
  SpiceSubckt subckt;
  bool inside = false;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string trimmed = trim(line);
    if (trimmed.empty() || trimmed[0] == '*') continue;
    if (trimmed[0] == '+') {
      if (inside && !subckt.cards.empty()) {
        auto more = card_words(trimmed.substr(1));
        auto& words = subckt.cards.back().words;
        words.insert(words.end(), more.begin(), more.end());
      }
      continue;
    }

    if (starts_with_word(trimmed, ".subckt")) {
      if (inside) throw InputError(path, number, ".subckt inside .subckt " + subckt.name);
      auto words = split_words(trimmed);
      if (words.size() < 2) throw InputError(path, number, ".subckt without a name");
      subckt = SpiceSubckt();
      subckt.name = words[1];
      subckt.line = number;
      inside = true;
    }
    if (!inside) continue;
    if (starts_with_word(trimmed, ".ends")) {
      auto& header = subckt.cards.front().words;
      for (size_t i = 2; i < header.size() && !is_assignment(header[i]); ++i) subckt.ports.push_back(header[i]);
      subckt.cards.erase(subckt.cards.begin());
      std::string key = lower(subckt.name);
      if (netlist.subckts.count(key))
        throw InputError(path, subckt.line, ".subckt " + subckt.name + " defined twice");
      netlist.subckts.emplace(key, std::move(subckt));
      inside = false;
      continue;
    }
    subckt.cards.push_back({number, card_words(trimmed)});
  }
  if (inside) throw InputError(path, subckt.line, ".subckt " + subckt.name + " has no .ends");
  return netlist;
}

// ============================================================
// Domain of one pin
// ============================================================
PinDomain derive_domain(const Netlist& netlist, const std::string& top, const std::string& pin, PinSide side,
                        const std::vector<std::string>& supply_ports, const std::vector<std::string>& ground_ports,
                        const RelatedPins& named) {
  auto found = netlist.subckts.find(lower(top));
  if (found == netlist.subckts.end()) throw InputError(netlist.path, 0, "no .subckt " + top);
  const SpiceSubckt& cell = found->second;
  FlatCell flat = Flattener(netlist).flatten(cell);
  size_t nets = flat.ids.size();

  // Pin and rails among the ports
  auto port_net = [&](const std::string& name, const std::string& what) {
    for (const auto& port : cell.ports)
      if (lower(port) == lower(name)) return flat.ids.at(lower(port));
    throw DomainError(what + " " + name + " is not a port of " + top);
  };
  int pin_net = port_net(pin, "pin");
  struct Rail {
    std::string name;
    Polarity polarity = Polarity::None;  // P for a supply, N for a ground
  };
  std::map<int, Rail> rails;
  for (auto [names, polarity, what] : {std::tuple{&supply_ports, Polarity::P, "supply"},
                                       std::tuple{&ground_ports, Polarity::N, "ground"}}) {
    for (const auto& name : *names) {
      int net = port_net(name, what);
      auto [at, added] = rails.emplace(net, Rail{name, polarity});
      if (!added && at->second.polarity != polarity)
        throw DomainError(name + " is given both as a supply and as a ground");
      if (net == pin_net) throw DomainError("pin " + pin + " is itself a " + what);
    }
  }

  // Off clamps. An nfet whose gate is on a ground port, directly or through
  // resistors, never turns on because no net goes below ground. A pfet is off
  // when its gate is on the supply port that holds its own source. A gate on
  // an internal drain (diode-connected bias device) still conducts.
  Groups groups(nets, flat.resistors);
  std::set<int> supply_groups;
  std::set<int> ground_groups;
  for (const auto& [net, rail] : rails)
    (rail.polarity == Polarity::P ? supply_groups : ground_groups).insert(groups.root(net));
  std::vector<bool> off(flat.fets.size());
  for (size_t i = 0; i < flat.fets.size(); ++i) {
    const Fet& fet = flat.fets[i];
    int gate = groups.root(fet.gate);
    bool own = gate == groups.root(fet.drain) || gate == groups.root(fet.source);
    off[i] = fet.polarity == Polarity::N ? ground_groups.count(gate) > 0 : own && supply_groups.count(gate) > 0;
  }

  // Adjacency
  std::vector<std::vector<int>> resistors(nets);
  for (auto [a, b] : flat.resistors) {
    resistors[a].push_back(b);
    resistors[b].push_back(a);
  }
  std::vector<std::vector<size_t>> channels(nets);
  for (size_t i = 0; i < flat.fets.size(); ++i) {
    if (off[i]) continue;
    channels[flat.fets[i].drain].push_back(i);
    if (flat.fets[i].source != flat.fets[i].drain) channels[flat.fets[i].source].push_back(i);
  }

  // Pin net with what it reaches through resistors. A rail stops the walk,
  // else a tie cell's resistor would put every device on that rail on the pin.
  std::vector<bool> on_pin(nets);
  std::set<std::string> tied;
  std::deque<int> queue{pin_net};
  on_pin[pin_net] = true;
  while (!queue.empty()) {
    int net = queue.front();
    queue.pop_front();
    for (int next : resistors[net]) {
      auto rail = rails.find(next);
      if (rail != rails.end()) tied.insert(rail->second.name);
      if (on_pin[next] || rail != rails.end()) continue;
      on_pin[next] = true;
      queue.push_back(next);
    }
  }

  // Transistors on the pin
  std::vector<size_t> seeds;
  for (size_t i = 0; i < flat.fets.size(); ++i) {
    const Fet& fet = flat.fets[i];
    bool on = side == PinSide::Input ? on_pin[fet.gate] : on_pin[fet.drain] || on_pin[fet.source];
    if (!off[i] && on) seeds.push_back(i);
  }
  if (seeds.empty())
    throw DomainError("pin " + pin + (side == PinSide::Input ? " drives no transistor" : " is driven by no transistor") +
                      (tied.empty() ? "" : "; it reaches " + joined(tied) + " through resistors"));

  // Channels of each polarity out to the rails
  auto reach = [&](Polarity polarity) {
    std::set<std::string> reached;
    std::vector<bool> seen(nets);
    std::deque<int> pending;
    auto visit = [&](int net) {
      if (seen[net] || on_pin[net]) return;
      seen[net] = true;
      pending.push_back(net);
    };
    for (size_t i : seeds) {
      if (flat.fets[i].polarity != polarity) continue;
      visit(flat.fets[i].drain);
      visit(flat.fets[i].source);
    }
    while (!pending.empty()) {
      int net = pending.front();
      pending.pop_front();
      auto rail = rails.find(net);
      if (rail != rails.end()) {
        if (rail->second.polarity == polarity) reached.insert(rail->second.name);
        continue;
      }
      for (int next : resistors[net]) visit(next);
      for (size_t i : channels[net]) {
        const Fet& fet = flat.fets[i];
        if (fet.polarity == polarity) visit(fet.drain == net ? fet.source : fet.drain);
      }
    }
    return reached;
  };

  // One rail a side
  auto power = reach(Polarity::P);
  auto ground = reach(Polarity::N);
  if (power.empty()) throw DomainError("pin " + pin + " reaches no supply port through pfets");
  if (ground.empty()) throw DomainError("pin " + pin + " reaches no ground port through nfets");
  std::string lead = "pin " + pin + (side == PinSide::Input ? " drives devices of " : " is driven by devices of ");
  PinDomain domain;
  domain.pin = pin;
  domain.devices = seeds.size();

  // A named domain must be one the devices reach
  if (!named.power.empty() || !named.ground.empty()) {
    if (!power.count(named.power))
      throw DomainError("pin " + pin + " names " + named.power + " as its supply, but its devices reach " + joined(power));
    if (!ground.count(named.ground))
      throw DomainError("pin " + pin + " names " + named.ground + " as its ground, but its devices reach " +
                        joined(ground));
    domain.power = named.power;
    domain.ground = named.ground;
    power.erase(named.power);
    ground.erase(named.ground);
    domain.other_powers.assign(power.begin(), power.end());
    domain.other_grounds.assign(ground.begin(), ground.end());
    return domain;
  }
  if (power.size() > 1)
    throw DomainError(lead + count_word(power.size()) + " domains: " + joined(power) +
                      (ground.size() > 1 ? "; grounds " + joined(ground) : ""));
  if (ground.size() > 1)
    throw DomainError(lead + count_word(ground.size()) + " ground domains: " + joined(ground));

  domain.power = *power.begin();
  domain.ground = *ground.begin();
  return domain;
}

std::map<std::string, PinDomain> cell_domains(const Cell& cell) {
  Netlist netlist = read_netlist(cell.netlist_path);
  std::vector<std::string> supplies, grounds;
  for (const Port& port : cell.ports) {
    if (port.kind == PortClass::Supply) supplies.push_back(port.name);
    if (port.kind == PortClass::Ground) grounds.push_back(port.name);
  }
  std::map<std::string, PinDomain> domains;
  for (const Port& port : cell.ports) {
    if (port.kind == PortClass::Supply || port.kind == PortClass::Ground) continue;
    bool mode = port.kind == PortClass::Tie && port.tie_resistance == 0.0 && port.pininfo == 'I';
    bool input = port.kind == PortClass::Input || mode;
    try {
      domains[port.name] = derive_domain(netlist, cell.name, port.name, input ? PinSide::Input : PinSide::Output,
                                         supplies, grounds, port.named_related);
    } catch (const DomainError& error) {
      if (port.is_signal() || mode || port.named_related.power.empty()) throw;
      PinDomain named;
      named.pin = port.name;
      named.power = port.named_related.power;
      named.ground = port.named_related.ground;
      named.unchecked = error.what();
      domains[port.name] = named;
    }
  }
  return domains;
}

}  // namespace cupring
