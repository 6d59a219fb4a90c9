#pragma once
#include <map>
#include <string>
#include <vector>

namespace wudel {

struct Transistor {
  std::string name;     // X0
  std::string drain, gate, source, bulk;
  std::string model;    // sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt
  double wUm = 0;       // the kit's netlists write w=650000u: the models read it as 0.65 um
  double lUm = 0;
  bool isNmos() const { return model.find("nfet") != std::string::npos; }
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;  // in subckt-line order: it differs per cell
  std::vector<Transistor> transistors;

  bool isSupply(const std::string& port) const;  // VPWR VGND VPB VNB
  std::vector<std::string> signalPorts() const;  // ports less supplies, in order
  std::string text;                               // the subckt as read, for writing a deck
};

// The kit's cell netlist. Parses all subckts once (the file holds every hd cell).
class CellNetlist {
public:
  static CellNetlist readFile(const std::string& path);
  static CellNetlist parse(const std::string& text, const std::string& sourceName);
  // Cells read elsewhere (a CDL view, CdlNetlist.h).
  static CellNetlist fromCells(std::map<std::string, Subckt> cells);

  bool has(const std::string& cell) const { return cells_.count(cell) != 0; }
  // Throws wudel::Error "unknown cell" when absent.
  const Subckt& cell(const std::string& name) const;
  std::vector<std::string> names() const;

private:
  std::map<std::string, Subckt> cells_;
};

// SPICE number with suffix: "650000u" -> 0.65, "1e+06u" -> 1.0, "0.15" -> 0.15, "5f" -> 5e-15
double parseSpiceNumber(const std::string& s);

}  // namespace wudel
