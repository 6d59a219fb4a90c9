#include "wudel/kit/LibertyHeader.h"

#include <cctype>
#include <cstdlib>

#include "wudel/util/Error.h"

namespace wudel {

double unitScale(const std::string& unitIn) {
  std::string u;
  for (char c : unitIn)
    if (!std::isspace(static_cast<unsigned char>(c))) u.push_back(c);
  char* end = nullptr;
  double mult = std::strtod(u.c_str(), &end);
  std::string rest = end;
  if (end == u.c_str()) mult = 1.0;
  if (rest.empty()) throw Error("liberty: unit '" + unitIn + "' has no dimension");
  char prefix = rest.size() > 1 ? rest[0] : ' ';
  std::string dim = rest.size() > 1 ? rest.substr(1) : rest;
  // Single-letter units (V, A, W, s, F) have no prefix.
  if (rest.size() == 1) { prefix = ' '; dim = rest; }
  if (rest == "ohm" || rest == "kohm" || rest == "Mohm") {
    dim = "ohm";
    prefix = rest == "ohm" ? ' ' : rest[0];
  }
  double p;
  switch (prefix) {
    case ' ': p = 1; break;
    case 'm': p = 1e-3; break;
    case 'u': p = 1e-6; break;
    case 'n': p = 1e-9; break;
    case 'p': p = 1e-12; break;
    case 'f': p = 1e-15; break;
    case 'k': p = 1e3; break;
    case 'M': p = 1e6; break;
    default: throw Error("liberty: unknown unit prefix in '" + unitIn + "'");
  }
  std::string d;
  for (char c : dim) d.push_back(static_cast<char>(std::tolower(static_cast<unsigned char>(c))));
  if (d != "s" && d != "f" && d != "v" && d != "a" && d != "w" && d != "ohm")
    throw Error("liberty: unknown unit '" + unitIn + "'");
  return mult * p;
}

namespace {

double need(const LibertyGroup& g, const std::string& name, const std::string& src) {
  auto* s = g.find(name);
  if (!s || s->values.empty()) throw Error("liberty: " + src + " has no " + name);
  char* end = nullptr;
  double v = std::strtod(s->values[0].c_str(), &end);
  if (end == s->values[0].c_str()) throw Error("liberty: " + src + ": " + name + " is not a number");
  return v;
}

std::string needText(const LibertyGroup& g, const std::string& name, const std::string& src) {
  auto* s = g.find(name);
  if (!s || s->values.empty()) throw Error("liberty: " + src + " has no " + name);
  return s->values[0];
}

}  // namespace

LibertyHeader readLibertyHeader(const std::string& path) {
  auto lib = parseLibertyFile(path, /*headerOnly=*/true);
  LibertyHeader h;
  h.sourcePath = path;
  h.libraryName = lib->args.empty() ? "" : lib->args[0];
  h.statements = lib->statements;
  h.timeUnit = needText(*lib, "time_unit", path);
  h.voltageUnit = needText(*lib, "voltage_unit", path);
  h.currentUnit = needText(*lib, "current_unit", path);
  h.leakagePowerUnit = needText(*lib, "leakage_power_unit", path);
  h.pullingResistanceUnit = lib->value("pulling_resistance_unit");
  auto* cap = lib->find("capacitive_load_unit");
  if (!cap || cap->values.size() != 2) throw Error("liberty: " + path + " has no capacitive_load_unit");
  h.capacitiveLoadUnit = cap->values;
  h.timeScale = unitScale(h.timeUnit);
  h.capScale = std::strtod(cap->values[0].c_str(), nullptr) * unitScale("1" + cap->values[1].substr(0, 1) + "F");
  h.leakageScale = unitScale(h.leakagePowerUnit);

  h.inputThresholdPctRise = need(*lib, "input_threshold_pct_rise", path);
  h.inputThresholdPctFall = need(*lib, "input_threshold_pct_fall", path);
  h.outputThresholdPctRise = need(*lib, "output_threshold_pct_rise", path);
  h.outputThresholdPctFall = need(*lib, "output_threshold_pct_fall", path);
  h.slewLowerPctRise = need(*lib, "slew_lower_threshold_pct_rise", path);
  h.slewLowerPctFall = need(*lib, "slew_lower_threshold_pct_fall", path);
  h.slewUpperPctRise = need(*lib, "slew_upper_threshold_pct_rise", path);
  h.slewUpperPctFall = need(*lib, "slew_upper_threshold_pct_fall", path);
  h.slewDerate = need(*lib, "slew_derate_from_library", path);
  h.nomProcess = need(*lib, "nom_process", path);
  h.nomTemperature = need(*lib, "nom_temperature", path);
  h.nomVoltage = need(*lib, "nom_voltage", path);

  auto* oc = lib->child("operating_conditions");
  if (!oc) throw Error("liberty: " + path + " has no operating_conditions group");
  h.operatingConditionsName = oc->args.empty() ? "" : oc->args[0];
  h.ocProcess = need(*oc, "process", path);
  h.ocTemperature = need(*oc, "temperature", path);
  h.ocVoltage = need(*oc, "voltage", path);
  h.ocTreeType = oc->value("tree_type");
  return h;
}

}  // namespace wudel
