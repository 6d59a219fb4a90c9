#include "wudel/logic/SwitchLevel.h"

#include <algorithm>
#include <set>

#include "wudel/util/Error.h"

namespace wudel {

namespace {
const char* kVdd = "VPWR";
const char* kGnd = "VGND";

bool contains(const std::vector<std::string>& v, const std::string& s) {
  return std::find(v.begin(), v.end(), s) != v.end();
}

enum class Conduction { Off, On, Maybe };

Conduction conduction(const Transistor& t, const std::map<std::string, Level>& levels) {
  auto it = levels.find(t.gate);
  Level g = it == levels.end() ? Level::Unknown : it->second;
  if (g == Level::Unknown) return Conduction::Maybe;
  bool on = t.isNmos() ? g == Level::One : g == Level::Zero;
  return on ? Conduction::On : Conduction::Off;
}

// Does a chain of channels (surely on, or at least possibly on) join `from` to `rail`?
// Chains stop at rails and at the cell's inputs (they are ideal sources).
bool reaches(const Subckt& cell, const std::map<std::string, Level>& levels, const std::string& from,
             const std::string& rail, bool surelyOnly, const std::vector<std::string>& inputs) {
  std::set<std::string> seen{from};
  std::vector<std::string> todo{from};
  while (!todo.empty()) {
    std::string n = todo.back();
    todo.pop_back();
    for (auto& t : cell.transistors) {
      Conduction c = conduction(t, levels);
      if (c == Conduction::Off || (surelyOnly && c == Conduction::Maybe)) continue;
      std::string other;
      if (t.drain == n) other = t.source;
      else if (t.source == n) other = t.drain;
      else continue;
      if (other == rail) return true;
      if (other == kVdd || other == kGnd || contains(inputs, other)) continue;
      if (seen.insert(other).second) todo.push_back(other);
    }
  }
  return false;
}
}  // namespace

CellPins cellPins(const Subckt& cell) {
  std::set<std::string> channel;
  for (auto& t : cell.transistors) {
    channel.insert(t.drain);
    channel.insert(t.source);
  }
  CellPins p;
  for (auto& port : cell.signalPorts()) (channel.count(port) ? p.outputs : p.inputs).push_back(port);
  return p;
}

std::map<std::string, Level> evaluateSwitchLevel(const Subckt& cell, const std::map<std::string, bool>& inputs) {
  std::vector<std::string> inputNames;
  std::map<std::string, Level> levels{{kVdd, Level::One}, {kGnd, Level::Zero}};
  for (auto& kv : inputs) {
    inputNames.push_back(kv.first);
    levels[kv.first] = kv.second ? Level::One : Level::Zero;
  }
  std::set<std::string> free;
  for (auto& t : cell.transistors)
    for (auto* n : {&t.drain, &t.source})
      if (!levels.count(*n)) free.insert(*n);
  for (auto& n : free) levels[n] = Level::Unknown;

  // Each pass can resolve at least one more stage; more passes than nodes means oscillation.
  for (size_t pass = 0; pass <= free.size() + 1; ++pass) {
    bool changed = false;
    auto next = levels;
    for (auto& n : free) {
      bool upSure = reaches(cell, levels, n, kVdd, true, inputNames);
      bool downSure = reaches(cell, levels, n, kGnd, true, inputNames);
      if (upSure && downSure) throw Error(cell.name + ": node " + n + " is driven to both rails");
      bool upMaybe = upSure || reaches(cell, levels, n, kVdd, false, inputNames);
      bool downMaybe = downSure || reaches(cell, levels, n, kGnd, false, inputNames);
      Level l = Level::Unknown;
      if (upSure && !downMaybe) l = Level::One;
      else if (downSure && !upMaybe) l = Level::Zero;
      if (l != levels[n]) changed = true;
      next[n] = l;
    }
    levels = std::move(next);
    if (!changed) return levels;
  }
  throw Error(cell.name + ": switch-level evaluation does not settle (feedback?)");
}

std::map<std::string, bool> vectorValues(const std::vector<std::string>& inputs, size_t row) {
  std::map<std::string, bool> m;
  for (size_t i = 0; i < inputs.size(); ++i) m[inputs[i]] = (row >> i) & 1;
  return m;
}

std::string vectorName(const std::vector<std::string>& inputs, size_t row) {
  std::string s;
  for (size_t i = 0; i < inputs.size(); ++i) {
    if (i) s += ' ';
    s += inputs[i] + "=" + (((row >> i) & 1) ? "1" : "0");
  }
  return s;
}

std::map<std::string, std::vector<bool>> switchLevelTruthTables(const Subckt& cell, const CellPins& pins) {
  if (pins.outputs.empty()) throw Error(cell.name + ": no output (no signal port on a channel)");
  if (pins.inputs.size() > 12) throw Error(cell.name + ": too many inputs for an exhaustive table");
  size_t rows = size_t(1) << pins.inputs.size();
  std::map<std::string, std::vector<bool>> tables;
  for (auto& o : pins.outputs) tables[o].resize(rows);
  for (size_t r = 0; r < rows; ++r) {
    auto levels = evaluateSwitchLevel(cell, vectorValues(pins.inputs, r));
    for (auto& o : pins.outputs) {
      Level l = levels.at(o);
      if (l == Level::Unknown)
        throw Error(cell.name + ": output " + o + " is undetermined at " + vectorName(pins.inputs, r));
      tables[o][r] = l == Level::One;
    }
  }
  return tables;
}

}  // namespace wudel
