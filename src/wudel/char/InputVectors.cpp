#include "wudel/char/InputVectors.h"

#include <algorithm>
#include <cctype>
#include <cstdio>

#include "wudel/util/Error.h"
#include "wudel/util/Text.h"

namespace wudel {


bool inputBit(int vector, size_t input, size_t inputCount) {
  return ((vector >> (inputCount - 1 - input)) & 1) != 0;
}

int vectorCount(const CellPins& pins) { return 1 << pins.inputs.size(); }

std::string whenString(const CellPins& pins, int vector) {
  std::string s;
  for (size_t j = 0; j < pins.inputs.size(); ++j) {
    if (!s.empty()) s += "&";
    if (!inputBit(vector, j, pins.inputs.size())) s += "!";
    s += pins.inputs[j];
  }
  return s;
}

std::string inputNode(const std::string& port) { return "in_" + lower(port); }
std::string outputNode(const std::string& port) { return "out_" + lower(port); }
std::string inputSource(const std::string& port) { return "vin_" + lower(port); }

std::string cellInstance(const Subckt& cell, const CellPins& pins) {
  std::string line = "X1";
  for (auto& p : cell.ports) {
    if (p == "VPWR" || p == "VPB") line += " vdd";
    else if (p == "VGND" || p == "VNB") line += " 0";
    else if (std::find(pins.inputs.begin(), pins.inputs.end(), p) != pins.inputs.end()) line += " " + inputNode(p);
    else line += " " + outputNode(p);
  }
  return line + " " + cell.name;
}

std::string inputSources(const CellPins& pins, bool pwl) {
  std::string s;
  for (auto& p : pins.inputs)
    s += inputSource(p) + " " + inputNode(p) + " 0 " + (pwl ? "PWL(0 0 1 0)" : "0") + "\n";
  return s;
}

}  // namespace wudel
