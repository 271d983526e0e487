// ============================================================
// Flatten.h  Hierarchical netlist walked down from one cell
// ============================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "netlist/Reduce.h"
#include "netlist/SpiceReader.h"

namespace cupring {

using Blocks = std::map<std::string, Block>;  // lower-case name -> subcircuit

constexpr int kGround = 0;  // net 0 of every flattened netlist

// Card text up to a `$` or `;` comment
std::string without_comment(const std::string& text);

// Bus bits as the extraction spells them: a<1> becomes a[1]
std::string bracketed(std::string name);

// Nodes, then model or subcircuit: the words of a card after its name that
// are not key=value
std::vector<std::string> plain_words(const std::vector<std::string>& words);

bool is_mos(const std::string& model, size_t nodes);

// An X card's text with the subcircuit it places renamed
std::string with_target(const std::string& text, const std::string& target);

// One element of the netlist that is not a capacitor given by value
struct Device {
  std::string name;   // card name
  std::string path;   // instance path from the cell, `/` between levels
  char kind = 'x';    // first letter of its card, lower case
  std::string model;  // lower case; empty for a resistor or source given by value, v or i for a B source
  std::vector<int> nets;
  std::map<std::string, std::string> values;
  int line = 0;
  int placement = 0;
  size_t card = 0;
};

struct Capacitor {
  std::string name;
  int first = 0;
  int second = 0;
  Yoctofarads value = 0;
  int placement = 0;
  size_t card = 0;
};

struct Placement {
  std::string key;            // subcircuit, lower case
  size_t card = 0;            // its X card in the parent
  std::string path;           // instance path from the cell
  std::vector<int> locals;    // nets local to the placement, in order of appearance
  std::vector<int> children;  // placements below
  int parent = -1;
  int depth = 0;
};

struct FlatNetlist {
  std::string file;
  Blocks blocks;
  std::vector<std::string> names{"0"};  // flat net names as the extraction spells them
  std::map<std::string, int> index{{"0", kGround}};
  std::vector<int> level{-1};             // placement where the net is local
  std::vector<std::string> local{"0"};    // its name there
  std::vector<Placement> placements;      // 0 is the cell
  std::vector<Device> devices;
  std::map<std::string, size_t> device_at;  // lower-case path -> device
  std::vector<Capacitor> capacitors;
};

// Subcircuits holding an M card are device models, not hierarchy.
bool is_hierarchy(const Blocks& blocks, const std::string& key);

std::vector<std::string> ports_of(const Block& block);

// Every placement, net, device and capacitor of `cell` in the file at
// `path`, read as `what`. Only X, R and C cards are read unless
// `sources_too`, which adds V, I, E, G and B sources, diodes, inductors and
// M cards; any other card throws InputError naming the file and line.
FlatNetlist flatten(const std::string& path, const std::string& what, const std::string& cell,
                    bool sources_too = false);

}  // namespace cupring
