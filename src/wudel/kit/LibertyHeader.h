#pragma once
#include <memory>
#include <string>
#include <vector>

#include "wudel/kit/LibertyAst.h"

namespace wudel {

// The library-level conventions of the shipped sky130_fd_sc_hd Liberty: units, thresholds, derate,
// operating conditions, nom_* values. Measurements use them; the writer writes them back exactly.
struct LibertyHeader {
  std::string sourcePath;
  std::string libraryName;

  std::string timeUnit;            // "1ns"
  std::string voltageUnit;         // "1V"
  std::string currentUnit;         // "1mA"
  std::string leakagePowerUnit;    // "1nW"
  std::string pullingResistanceUnit;
  std::vector<std::string> capacitiveLoadUnit;  // {"1.0000000000", "pf"}

  double timeScale = 1e-9;         // seconds per time unit
  double capScale = 1e-12;         // farads per capacitance unit
  double leakageScale = 1e-9;      // watts per leakage power unit

  double inputThresholdPctRise = 50, inputThresholdPctFall = 50;
  double outputThresholdPctRise = 50, outputThresholdPctFall = 50;
  double slewLowerPctRise = 20, slewLowerPctFall = 20;
  double slewUpperPctRise = 80, slewUpperPctFall = 80;
  double slewDerate = 1.0;

  double nomProcess = 1, nomTemperature = 25, nomVoltage = 1.8;
  std::string operatingConditionsName;
  double ocProcess = 1, ocTemperature = 25, ocVoltage = 1.8;
  std::string ocTreeType;

  // Every library-level simple and complex attribute as read, in order, for exact write-back.
  std::vector<LibertyStatement> statements;
};

// Reads the header (everything before the first cell group). Throws wudel::Error when a
// convention the project relies on is missing.
LibertyHeader readLibertyHeader(const std::string& path);

// "1ns" -> 1e-9, "1pf"/"pf" -> 1e-12, "1nW" -> 1e-9. Throws on an unknown unit.
double unitScale(const std::string& unit);

}  // namespace wudel
