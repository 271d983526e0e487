// ============================================================
// Subnet.cpp  Cell netlist with whole placements removed
// ============================================================
#include "netlist/Subnet.h"

#include <algorithm>
#include <functional>
#include <numeric>
#include <sstream>

#include "util/Text.h"

namespace cupring {

namespace {

constexpr char kKept = 'k';
constexpr char kPartly = 'p';
constexpr char kRemoved = 'r';

// Terminals of a device that conduct at DC among themselves: every one but
// a MOS gate and an E or G source's controlling pair. Current sources and
// capacitor models conduct nothing.
std::vector<std::vector<int>> dc_groups(const Device& device) {
  const auto& nets = device.nets;
  if (device.kind == 'g' || device.kind == 'i' || (device.kind == 'b' && device.model == "i")) return {};
  if (device.kind == 'e') return {{nets[0], nets[1]}};
  if (is_mos(device.model, nets.size()) || device.kind == 'm') return {{nets[0], nets[2], nets[3]}};
  if (device.model.find("cap") != std::string::npos) return {};
  return {nets};
}

std::string card_name(const std::string& text) {
  auto words = split_words(text);
  return words.empty() ? "" : words[0];
}

}  // namespace

// ============================================================
// Plan
// ============================================================
SubnetPlan plan_subnet(const SubnetRequest& request) {
  auto flat = std::make_shared<FlatNetlist>(flatten(request.netlist, "cell netlist", request.cell, true));
  const FlatNetlist& net = *flat;
  SubnetPlan plan;
  plan.cell = request.cell;
  plan.netlist = request.netlist;
  plan.keep = request.keep;
  if (request.keep.empty()) throw InputError(request.where, "a sub-netlist of " + request.cell + " keeps no placement");

  // Placements: named ones whole, their ancestors partly, the rest removed
  size_t count = net.placements.size();
  plan.status.assign(count, 0);
  plan.status[0] = kPartly;
  for (const auto& path : request.keep) {
    int found = -1;
    for (size_t p = 1; p < count; ++p)
      if (lower(net.placements[p].path) == lower(path)) found = static_cast<int>(p);
    if (found < 0) throw InputError(request.where, path + " is no placement of " + request.cell);
    plan.status[static_cast<size_t>(found)] = kKept;
    for (int up = net.placements[static_cast<size_t>(found)].parent; up > 0; up = net.placements[static_cast<size_t>(up)].parent) {
      if (plan.status[static_cast<size_t>(up)] == kKept)
        throw InputError(request.where, path + " lies inside " + net.placements[static_cast<size_t>(up)].path +
                                            ", which is kept whole");
      plan.status[static_cast<size_t>(up)] = kPartly;
    }
  }
  for (size_t p = 1; p < count; ++p) {
    char& status = plan.status[p];
    char parent = plan.status[static_cast<size_t>(net.placements[p].parent)];
    if (status == kKept && parent != kPartly) {
      throw InputError(request.where, net.placements[p].path + " lies inside a placement kept whole");
    }
    if (status) continue;
    status = parent == kPartly ? kRemoved : parent;
    if (status == kRemoved && parent == kPartly) plan.removed.push_back(net.placements[p].path);
  }
  auto kept = [&](int placement) { return plan.status[static_cast<size_t>(placement)] != kRemoved; };

  // Nets by what still touches them
  size_t nets = net.names.size();
  std::vector<std::vector<size_t>> kept_on(nets), removed_on(nets);
  for (size_t d = 0; d < net.devices.size(); ++d)
    for (int n : net.devices[d].nets) (kept(net.devices[d].placement) ? kept_on : removed_on)[static_cast<size_t>(n)].push_back(d);
  std::vector<bool> removed_capacitor(nets, false);
  for (const auto& capacitor : net.capacitors)
    if (!kept(capacitor.placement))
      for (int end : {capacitor.first, capacitor.second}) removed_capacitor[static_cast<size_t>(end)] = true;

  std::set<int> driven;
  for (const auto& port : request.driven) {
    auto found = net.index.find(lower(port));
    if (found == net.index.end() || net.level[static_cast<size_t>(found->second)] != 0)
      throw InputError(request.where, port + " is no port of " + request.cell);
    driven.insert(found->second);
  }

  // Joining nets: a kept device on one side and a removed element on the other
  std::set<std::string> ports;
  for (const auto& port : ports_of(net.blocks.at(lower(request.cell)))) ports.insert(lower(port));
  std::vector<bool> held(nets, false);
  std::vector<bool> forced_net(nets, false);
  for (size_t n = 1; n < nets; ++n) {
    bool removed_side = !removed_on[n].empty() || removed_capacitor[n];
    if (kept_on[n].empty() || !removed_side || driven.count(static_cast<int>(n))) continue;
    JoiningNet hold;
    int home = net.level[n];
    hold.placement = home;
    hold.local = net.local[n];
    hold.held = !(home == 0 && ports.count(lower(hold.local)));
    const std::string& where = net.placements[static_cast<size_t>(home)].path;
    hold.name = (where.empty() ? "" : where + "/") + hold.local;
    hold.spice = lower(where);
    std::replace(hold.spice.begin(), hold.spice.end(), '/', '.');
    hold.spice += (hold.spice.empty() ? "" : ".") + lower(hold.local);
    if (request.forced.count(hold.spice)) {
      hold.held = false;
      hold.forced = true;
      forced_net[n] = true;
    }
    std::set<std::string> behind;
    for (size_t d : removed_on[n]) {
      int p = net.devices[d].placement;
      while (plan.status[static_cast<size_t>(net.placements[static_cast<size_t>(p)].parent)] == kRemoved)
        p = net.placements[static_cast<size_t>(p)].parent;
      behind.insert(net.placements[static_cast<size_t>(p)].path);
    }
    for (const auto& capacitor : net.capacitors) {
      if (kept(capacitor.placement) || (capacitor.first != static_cast<int>(n) && capacitor.second != static_cast<int>(n)))
        continue;
      int p = capacitor.placement;
      while (plan.status[static_cast<size_t>(net.placements[static_cast<size_t>(p)].parent)] == kRemoved)
        p = net.placements[static_cast<size_t>(p)].parent;
      behind.insert(net.placements[static_cast<size_t>(p)].path);
    }
    hold.behind.assign(behind.begin(), behind.end());
    plan.joining.push_back(hold);
    held[n] = hold.held;
  }

  // Capacitors left with no device or source on one end
  auto sourced = [&](int n) {
    return n == kGround || held[static_cast<size_t>(n)] || forced_net[static_cast<size_t>(n)] || driven.count(n);
  };
  std::vector<bool> dropped(net.capacitors.size(), false);
  for (size_t c = 0; c < net.capacitors.size(); ++c) {
    const Capacitor& capacitor = net.capacitors[c];
    if (!kept(capacitor.placement)) continue;
    for (int end : {capacitor.first, capacitor.second}) {
      if (sourced(end) || !kept_on[static_cast<size_t>(end)].empty()) continue;
      const std::string& where = net.placements[static_cast<size_t>(capacitor.placement)].path;
      plan.dropped.push_back({(where.empty() ? "" : where + "/") + capacitor.name, net.names[static_cast<size_t>(end)],
                              capacitor.value});
      dropped[c] = true;
      break;
    }
  }

  // DC paths of the kept nets
  std::vector<int> root(nets);
  std::iota(root.begin(), root.end(), 0);
  std::function<int(int)> find = [&](int n) { return root[static_cast<size_t>(n)] == n ? n : root[static_cast<size_t>(n)] = find(root[static_cast<size_t>(n)]); };
  auto unite = [&](int a, int b) { root[static_cast<size_t>(find(a))] = find(b); };
  for (size_t n = 1; n < nets; ++n)
    if (sourced(static_cast<int>(n))) unite(static_cast<int>(n), kGround);
  for (const auto& device : net.devices) {
    if (!kept(device.placement)) continue;
    for (const auto& group : dc_groups(device))
      for (size_t i = 1; i < group.size(); ++i) unite(group[0], group[i]);
  }
  std::vector<std::string> floating;
  std::vector<bool> used(nets, false);
  for (const auto& device : net.devices)
    if (kept(device.placement))
      for (int n : device.nets) used[static_cast<size_t>(n)] = true;
  for (size_t c = 0; c < net.capacitors.size(); ++c)
    if (kept(net.capacitors[c].placement) && !dropped[c])
      for (int n : {net.capacitors[c].first, net.capacitors[c].second}) used[static_cast<size_t>(n)] = true;
  for (size_t n = 1; n < nets; ++n)
    if (used[n] && find(static_cast<int>(n)) != find(kGround)) floating.push_back(net.names[n]);
  if (!floating.empty())
    throw InputError(request.where, "the sub-netlist of " + request.cell + " leaves " + std::to_string(floating.size()) +
                                        " net(s) with no DC path: " + join(floating, ", "));

  // Transistors
  for (const auto& device : net.devices) {
    if (!is_mos(device.model, device.nets.size()) && device.kind != 'm') continue;
    ++plan.whole_transistors;
    if (kept(device.placement)) ++plan.transistors;
  }
  plan.flat = flat;
  return plan;
}

// ============================================================
// Writing
// ============================================================
void write_subnet(const SubnetPlan& plan, const std::map<std::string, double>& levels, const std::string& output) {
  const FlatNetlist& net = *plan.flat;
  for (const auto& hold : plan.joining)
    if (hold.held && !levels.count(hold.name))
      throw InputError(plan.netlist, 0, "no operating-point level for the held net " + hold.name);

  // Copies of the partly kept placements; the cell keeps its name
  std::map<int, std::string> copy_of;
  int copies = 0;
  for (size_t p = 0; p < net.placements.size(); ++p) {
    if (plan.status[p] != 'p') continue;
    const Block& block = net.blocks.at(net.placements[p].key);
    copy_of[static_cast<int>(p)] = p == 0 ? block.name : block.name + "__sub" + std::to_string(++copies);
  }
  std::set<std::pair<int, size_t>> dropped_cards;
  for (const auto& dropped : plan.dropped)
    for (const auto& capacitor : net.capacitors) {
      const std::string& where = net.placements[static_cast<size_t>(capacitor.placement)].path;
      if ((where.empty() ? "" : where + "/") + capacitor.name == dropped.path)
        dropped_cards.insert({capacitor.placement, capacitor.card});
    }

  std::ostringstream text;
  text << "* " << plan.cell << " sub-netlist of " << plan.netlist << "\n";
  text << "* Generated by cupring; do not edit. Placements kept whole: " << join(plan.keep, " ") << "\n";
  text << "* Transistors kept: " << plan.transistors << " of " << plan.whole_transistors << "\n";
  for (const auto& path : plan.removed) text << "* removed " << path << "\n";
  for (const auto& hold : plan.joining)
    if (hold.held)
      text << "* held " << hold.name << " at " << format_number(levels.at(hold.name)) << " V, behind it "
           << join(hold.behind, " ") << "\n";
    else if (hold.forced)
      text << "* joining net " << hold.name << ", forced by the deck, behind it " << join(hold.behind, " ") << "\n";
    else
      text << "* joining port " << hold.name << ", not held, behind it " << join(hold.behind, " ") << "\n";
  for (const auto& dropped : plan.dropped)
    text << "* dropped capacitor " << dropped.path << " " << capacitance_text(dropped.value) << ", left alone on "
         << dropped.net << "\n";
  text << "\n";

  // The file as written, but for the cell
  const Block& cell = net.blocks.at(lower(plan.cell));
  std::istringstream whole(read_file(net.file));
  std::string line;
  for (int number = 1; std::getline(whole, line); ++number)
    if (number < cell.line || number >= cell.line + static_cast<int>(cell.lines.size())) text << line << "\n";
  text << "\n";

  // Partly kept blocks, each a copy
  for (const auto& [placement, name] : copy_of) {
    const Placement& place = net.placements[static_cast<size_t>(placement)];
    const Block& block = net.blocks.at(place.key);
    std::map<size_t, int> child_at;  // card -> child placement
    for (int child : place.children) child_at[net.placements[static_cast<size_t>(child)].card] = child;
    std::map<size_t, size_t> card_at;
    for (size_t c = 0; c < block.cards.size(); ++c) card_at[block.cards[c].first] = c;
    std::set<std::string> names;
    for (const Card& card : block.cards) names.insert(lower(card_name(card.text)));

    for (size_t i = 0; i < block.lines.size(); ++i) {
      auto at = card_at.find(i);
      if (at == card_at.end()) {
        text << block.lines[i] << "\n";
        continue;
      }
      size_t c = at->second;
      const Card& card = block.cards[c];
      if (c == 0) {
        text << rename_identifier(block.lines[i], block.name, name) << "\n";
        continue;
      }
      if (starts_with_word(card.text, ".ends")) {
        int k = 0;
        for (const auto& hold : plan.joining) {
          if (!hold.held || hold.placement != placement) continue;
          std::string source;
          do source = "Vhold" + std::to_string(++k);
          while (names.count(lower(source)));
          text << source << " " << hold.local << " 0 " << format_number(levels.at(hold.name)) << "\n";
        }
        text << rename_identifier(block.lines[i], block.name, name) << "\n";
        continue;
      }
      auto child = child_at.find(c);
      bool removed = child != child_at.end() && plan.status[static_cast<size_t>(child->second)] == 'r';
      bool copied = child != child_at.end() && copy_of.count(child->second);
      if (removed || dropped_cards.count({placement, c})) {
        text << "* " << (removed ? "removed: " : "dropped: ") << card.text << "\n";
        i = card.last;
      } else if (copied) {
        text << with_target(card.text, copy_of.at(child->second)) << "\n";
        i = card.last;
      } else {
        text << block.lines[i] << "\n";
      }
    }
    text << "\n";
  }
  write_file(output, text.str());
}

}  // namespace cupring
