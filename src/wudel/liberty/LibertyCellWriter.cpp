#include "wudel/liberty/LibertyCellWriter.h"

#include <algorithm>
#include <set>

#include "wudel/char/OutputLimits.h"
#include "wudel/liberty/CellFootprint.h"
#include "wudel/liberty/LibertyHeaderWriter.h"
#include "wudel/liberty/LibertyText.h"
#include "wudel/util/Error.h"

namespace wudel {

namespace {

// Liberty's usual order inside a timing group.
const char* kTableOrder[] = {"cell_fall", "cell_rise", "fall_transition", "rise_transition"};

std::string arcLabel(const ArcTables& a) {
  return a.arc.relatedPin + "->" + a.arc.pin + (a.arc.when.empty() ? "" : " when " + a.arc.when);
}

void checkShape(const CellData& c, const ArcTables& a, const std::string& name, const NldmTable& t) {
  bool ok = !t.index1.empty() && !t.index2.empty() && t.values.size() == t.index1.size();
  for (auto& row : t.values) ok = ok && row.size() == t.index2.size();
  if (!ok)
    throw Error("liberty: " + c.cell + " " + arcLabel(a) + " " + name + ": values do not match the index sizes");
}

void table(std::string& out, const std::string& name, const NldmTable& t, bool power = false) {
  const std::string in(16, ' ');
  out += in + name + " (\"" +
         (power ? powerTemplateName(t.index1.size(), t.index2.size()) : delayTemplateName(t.index1.size(), t.index2.size())) +
         "\") {\n";
  out += in + "    index_1(\"" + libList(t.index1) + "\");\n";
  out += in + "    index_2(\"" + libList(t.index2) + "\");\n";
  out += in + "    values(";
  for (size_t i = 0; i < t.values.size(); ++i) {
    std::vector<double> row;
    for (auto& p : t.values[i]) row.push_back(*p.value);
    out += (i ? ", \\\n" + in + "        " : "") + ("\"" + libList(row) + "\"");
  }
  out += ");\n" + in + "}\n";
}

void timingGroup(std::string& out, const CellData& c, const ArcTables& a, std::vector<std::string>* omissions) {
  std::vector<std::string> flagged;
  for (auto& [name, t] : a.tables) {
    checkShape(c, a, name, t);
    for (size_t i = 0; i < t.values.size(); ++i)
      for (size_t j = 0; j < t.values[i].size(); ++j)
        if (!t.values[i][j].value)
          flagged.push_back(name + "[" + std::to_string(i) + "][" + std::to_string(j) + "] slew " +
                            libNumber(t.index1[i]) + " load " + libNumber(t.index2[j]) + ": " +
                            (t.values[i][j].flag.empty() ? "no value" : t.values[i][j].flag));
  }
  if (a.tables.empty()) flagged.push_back("no table was measured");
  const std::string in(12, ' ');
  if (!flagged.empty()) {
    out += in + "/* timing " + libCommentSafe(arcLabel(a)) + " (" + a.arc.timingSense +
           ") left out: flagged points\n";
    for (auto& f : flagged) out += in + "   " + libCommentSafe(f) + "\n";
    out += in + "*/\n";
    if (omissions) omissions->push_back("timing " + arcLabel(a) + ": " + std::to_string(flagged.size()) + " flagged point(s), first " + flagged.front());
    return;
  }
  out += in + "timing () {\n";
  out += in + "    related_pin : \"" + a.arc.relatedPin + "\";\n";
  out += in + "    timing_sense : \"" + a.arc.timingSense + "\";\n";
  out += in + "    timing_type : \"" + a.arc.timingType + "\";\n";
  if (!a.arc.when.empty()) out += in + "    when : \"" + a.arc.when + "\";\n";
  for (const char* name : kTableOrder) {
    auto it = a.tables.find(name);
    if (it != a.tables.end()) table(out, name, it->second);
  }
  for (auto& [name, t] : a.tables)
    if (std::find(std::begin(kTableOrder), std::end(kTableOrder), name) == std::end(kTableOrder))
      throw Error("liberty: " + c.cell + " " + arcLabel(a) + ": unknown table " + name);
  out += in + "}\n";
}

// One internal_power group per timing arc (with the arc's when), rise_power/fall_power on the
// timing tables' grid. Like a timing group, it is left out whole, with a comment, when any
// point is flagged.
void internalPowerGroup(std::string& out, const CellData& c, const ArcTables& a, std::vector<std::string>* omissions) {
  if (a.power.empty()) return;  // tables read back from a library without power (the off-grid check)
  std::vector<std::string> flagged;
  for (auto& [name, t] : a.power) {
    checkShape(c, a, name, t);
    for (size_t i = 0; i < t.values.size(); ++i)
      for (size_t j = 0; j < t.values[i].size(); ++j)
        if (!t.values[i][j].value)
          flagged.push_back(name + "[" + std::to_string(i) + "][" + std::to_string(j) + "]: " +
                            (t.values[i][j].flag.empty() ? "no value" : t.values[i][j].flag));
  }
  const std::string in(12, ' ');
  if (!flagged.empty()) {
    out += in + "/* internal_power " + libCommentSafe(arcLabel(a)) + " left out: " + std::to_string(flagged.size()) +
           " flagged point(s), first " + libCommentSafe(flagged.front()) + " */\n";
    if (omissions) omissions->push_back("internal_power " + arcLabel(a) + ": " + std::to_string(flagged.size()) + " flagged point(s)");
    return;
  }
  out += in + "internal_power () {\n";
  for (const char* name : {"fall_power", "rise_power"}) {
    auto it = a.power.find(name);
    if (it != a.power.end()) table(out, name, it->second, true);
  }
  for (auto& [name, t] : a.power)
    if (name != "fall_power" && name != "rise_power")
      throw Error("liberty: " + c.cell + " " + arcLabel(a) + ": unknown power table " + name);
  out += in + "    related_pin : \"" + a.arc.relatedPin + "\";\n";
  const std::string& when = !a.arc.when.empty() ? a.arc.when : a.arc.powerWhen;
  if (!when.empty()) out += in + "    when : \"" + when + "\";\n";
  out += in + "}\n";
}

void pgPins(std::string& out) {
  // The kit's convention for every hd cell: wells are device-layer bias pins of the rails.
  out += "        pg_pin (\"VGND\") {\n            pg_type : \"primary_ground\";\n"
         "            related_bias_pin : \"VNB\";\n            voltage_name : \"VGND\";\n        }\n";
  out += "        pg_pin (\"VNB\") {\n            pg_type : \"pwell\";\n"
         "            physical_connection : \"device_layer\";\n            voltage_name : \"VNB\";\n        }\n";
  out += "        pg_pin (\"VPB\") {\n            pg_type : \"nwell\";\n"
         "            physical_connection : \"device_layer\";\n            voltage_name : \"VPB\";\n        }\n";
  out += "        pg_pin (\"VPWR\") {\n            pg_type : \"primary_power\";\n"
         "            related_bias_pin : \"VPB\";\n            voltage_name : \"VPWR\";\n        }\n";
}

void inputPin(std::string& out, const CellData& c, const std::string& pin, std::vector<std::string>* omissions) {
  const PinCapacitance* cap = nullptr;
  for (auto& p : c.pinCaps)
    if (p.pin == pin) cap = &p;
  out += "        pin (\"" + pin + "\") {\n";
  if (cap && cap->rise && cap->fall) {
    out += "            capacitance : " + libNumber((*cap->rise + *cap->fall) / 2) + ";\n";
  } else {
    std::string why = cap ? (cap->flag.empty() ? "no value" : cap->flag) : "not measured";
    out += "            /* capacitance left out: " + libCommentSafe(why) + " */\n";
    if (omissions) omissions->push_back("pin " + pin + " capacitance: " + why);
  }
  out += "            direction : \"input\";\n";
  if (!c.driverWaveformFall.empty()) out += "            driver_waveform_fall : \"" + c.driverWaveformFall + "\";\n";
  if (!c.driverWaveformRise.empty()) out += "            driver_waveform_rise : \"" + c.driverWaveformRise + "\";\n";
  if (cap && cap->rise && cap->fall) out += "            fall_capacitance : " + libNumber(*cap->fall) + ";\n";
  double ms = largestTableSlew(c);
  if (ms > 0) out += "            max_transition : " + libNumber(ms) + ";\n";
  out += "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n";
  if (cap && cap->rise && cap->fall) out += "            rise_capacitance : " + libNumber(*cap->rise) + ";\n";
  out += "        }\n";
}

void outputPin(std::string& out, const CellData& c, const std::string& pin, const std::string& function,
               std::vector<std::string>* omissions) {
  out += "        pin (\"" + pin + "\") {\n";
  out += "            direction : \"output\";\n";
  if (!function.empty()) out += "            function : \"" + function + "\";\n";
  // max_capacitance by the spec's rule (char/OutputLimits.h), only where its search found one.
  const PinLimit* limit = nullptr;
  for (auto& l : c.limits)
    if (l.pin == pin) limit = &l;
  bool timed = false;
  for (auto& a : c.arcs) timed = timed || a.arc.pin == pin;
  if (limit && limit->maxCapacitancePf) {
    out += "            max_capacitance : " + libNumber(*limit->maxCapacitancePf) + ";\n";
  } else if (timed) {
    std::string why = !limit ? "not searched" : limit->flag.empty() ? "no value" : limit->flag;
    out += "            /* max_capacitance left out: " + libCommentSafe(why) + " */\n";
    if (omissions) omissions->push_back("pin " + pin + " max_capacitance: " + why);
  }
  // The output's max_transition is the inputs' (the corner's largest index slew): what it may hand on.
  double ms = largestTableSlew(c);
  if (timed && ms > 0) out += "            max_transition : " + libNumber(ms) + ";\n";
  out += "            power_down_function : \"(!VPWR + VGND)\";\n";
  out += "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n";
  for (auto& a : c.arcs)
    if (a.arc.pin == pin) internalPowerGroup(out, c, a, omissions);
  for (auto& a : c.arcs)
    if (a.arc.pin == pin) timingGroup(out, c, a, omissions);
  out += "        }\n";
}

}  // namespace

std::vector<std::pair<size_t, size_t>> cellTableSizes(const CellData& c) {
  std::vector<std::pair<size_t, size_t>> out;
  for (auto& a : c.arcs)
    for (auto& [n, t] : a.tables) out.emplace_back(t.index1.size(), t.index2.size());
  return out;
}

std::string writeLibertyCell(const CellData& c, std::vector<std::string>* omissions) {
  std::string out = "    cell (\"" + c.cell + "\") {\n";
  if (!c.belowFloor.empty()) {
    out += "        /* not characterised at " + c.corner.name() + ": " + libCommentSafe(c.belowFloor) + " */\n";
    if (omissions) omissions->push_back("below the functional floor: " + c.belowFloor);
  }
  for (auto& l : c.leakage) {
    if (!l.value) {
      std::string why = l.flag.empty() ? "no value" : l.flag;
      out += "        /* leakage_power when " + libCommentSafe(l.when) + " left out: " + libCommentSafe(why) + " */\n";
      if (omissions) omissions->push_back("leakage when " + l.when + ": " + why);
      continue;
    }
    out += "        leakage_power () {\n            value : " + libNumber(*l.value) + ";\n";
    if (!l.when.empty()) out += "            when : \"" + l.when + "\";\n";
    out += "        }\n";
  }
  out += "        area : " + libNumber(c.area) + ";\n";
  out += "        cell_footprint : \"" + cellFootprint(c.cell) + "\";\n";
  if (c.cellLeakage) out += "        cell_leakage_power : " + libNumber(*c.cellLeakage) + ";\n";
  else if (!c.leakage.empty()) {
    out += "        /* cell_leakage_power left out: not every leakage state was measured */\n";
    if (omissions) omissions->push_back("cell_leakage_power: not measured");
  }
  pgPins(out);

  std::vector<std::string> inputs, outputs;
  auto add = [](std::vector<std::string>& v, const std::string& p) {
    if (std::find(v.begin(), v.end(), p) == v.end()) v.push_back(p);
  };
  for (auto& f : c.functions) add(outputs, f.pin);
  for (auto& a : c.arcs) add(outputs, a.arc.pin);
  for (auto& p : c.pinCaps) add(inputs, p.pin);
  for (auto& a : c.arcs) add(inputs, a.arc.relatedPin);
  std::sort(inputs.begin(), inputs.end());
  std::sort(outputs.begin(), outputs.end());
  for (auto& p : inputs) inputPin(out, c, p, omissions);
  for (auto& p : outputs) {
    std::string fn;
    for (auto& f : c.functions)
      if (f.pin == p) fn = f.function;
    if (fn.empty() && omissions) omissions->push_back("pin " + p + ": no function");
    outputPin(out, c, p, fn, omissions);
  }
  out += "    }\n";
  return out;
}

}  // namespace wudel
