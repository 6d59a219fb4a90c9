#include "wudel/verify/NetlistAudit.h"

#include <cmath>
#include <map>
#include <set>

namespace wudel {

namespace {

// Device kind -> total width (um); a length is keyed to 0.1 nm so that 0.15 and 0.150000001 meet.
using Widths = std::map<std::pair<std::string, long>, double>;

Widths widths(const Subckt& cell, const std::string* gate) {
  Widths w;
  for (auto& t : cell.transistors)
    if (!gate || t.gate == *gate) w[{t.model, std::lround(t.lUm * 1e4)}] += t.wUm;
  return w;
}

double difference(const Widths& a, const Widths& b) {
  std::set<std::pair<std::string, long>> kinds;
  for (auto& [k, v] : a) kinds.insert(k);
  for (auto& [k, v] : b) kinds.insert(k);
  double d = 0;
  for (auto& k : kinds) d += std::fabs((a.count(k) ? a.at(k) : 0.0) - (b.count(k) ? b.at(k) : 0.0));
  return std::round(d * 1e4) / 1e4;  // widths are written to 0.1 nm at most
}

}  // namespace

std::vector<NetlistAuditRow> auditNetlist(const Subckt& simulated, const Subckt& reference) {
  std::vector<NetlistAuditRow> rows;
  for (auto& pin : simulated.signalPorts()) {
    bool input = false;
    for (auto& t : simulated.transistors) input = input || t.gate == pin;
    for (auto& t : reference.transistors) input = input || t.gate == pin;
    if (input) rows.push_back({pin, difference(widths(simulated, &pin), widths(reference, &pin))});
  }
  rows.push_back({"", difference(widths(simulated, nullptr), widths(reference, nullptr))});
  return rows;
}

}  // namespace wudel
