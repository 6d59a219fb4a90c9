#pragma once
#include <string>
#include <vector>

#include "wudel/logic/Arcs.h"
#include "wudel/spice/Engine.h"

namespace wudel {

class Kit;

// Where and how the exhaustive DC check runs. The proof is made at the safe supply (1.8 V);
// the lowest configured supply is checked for logic too, with the levels reported separately.
struct LogicCheckSetup {
  std::string process = "tt";
  double tempC = 25;
  double safeVdd = 1.8;
  double lowVdd = 1.8;       // lowest VDD of the configuration (== safeVdd: checked once)
  // Criterion at the safe supply: v > high * VDD is 1, v < low * VDD is 0, anything between is
  // invalid (an error). At the low supply a cell may be past its functional floor (nor4_1 at
  // 0.25 V lifts its 1 to only ~39 % of VDD), which is the floor study's finding, not a wrong
  // function: there the function holds when one threshold separates the levels, i.e. every vector
  // expected 1 sits above every vector expected 0 (overlap is an error naming the vectors); the
  // levels themselves are reported (full swing = the safe-supply criterion also met).
  double high = 0.9, low = 0.1;
};

struct OutputCheck {
  std::string pin, function;
  int vectorsChecked = 0;    // input vectors per supply
  bool pass = false;         // every vector matched at every supply
  bool lowVddFullSwing = false;
  double lowVddHighMin = 0;  // lowest 1 level over the vectors, fraction of VDD (NaN: no low supply)
  double lowVddLowMax = 0;   // highest 0 level, fraction of VDD
};

struct CellCheck {
  std::string cell;
  std::vector<OutputCheck> outputs;
  std::vector<std::string> mismatches;  // "Y at VDD=1.8 V, A=1 B=0: 0.93 V, expected 0"
  bool pass() const { return mismatches.empty(); }
};

// One DC deck for the whole cell (all vectors at both supplies) from templates/logic_dc.sp.
DeckJob logicDeckJob(const Kit& kit, const CellLogic& logic, const LogicCheckSetup& setup);
std::vector<double> logicSupplies(const LogicCheckSetup& setup);

// Compares the measured levels with the cell's function strings (evaluated, not the netlist's
// tables), so a written function that differs from the circuit is caught.
CellCheck judgeLogicDeck(const CellLogic& logic, const LogicCheckSetup& setup, const DeckResult& result);

// Runs every cell's deck on the engine's pool and judges them.
std::vector<CellCheck> checkLogicInSpice(Engine& engine, const Kit& kit, const std::vector<CellLogic>& cells,
                                         const LogicCheckSetup& setup);

}  // namespace wudel
