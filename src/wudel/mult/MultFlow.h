#pragma once
#include <optional>
#include <string>
#include <vector>

namespace wudel {

// yosys/map_mult.tcl: designs/mult.v's `top` mapped onto one library, written to netlistPath.
struct MultMapResult {
  bool mapped = false;                 // yosys exited 0, wrote the netlist, nothing left unmapped
  int cellCount = -1;
  std::vector<std::string> problems;   // ERROR / Warning lines, unmapped internal cells
  std::string output;
};
MultMapResult yosysMapMult(const std::string& libPath, const std::string& top, const std::string& netlistPath,
                           const std::string& workDir);

// One pin of a timing path as OpenSTA reports it.
struct PathPoint {
  bool rise = false;
  std::string pin;       // a[3] (port) or _0998_/Y (instance/pin)
  double arrival = 0;    // library time unit
};

// sta/mult.tcl: the worst input-to-output paths (`paths` of them, at most one per endpoint and
// start) and report_power at a virtual clock of periodFactor x the worst.
struct MultStaResult {
  bool ran = false;
  std::vector<PathPoint> path;                  // the worst path
  std::vector<std::vector<PathPoint>> paths;    // the `paths` worst ones, worst first
  std::optional<double> critical, period, internal, switching, leakage, total;
  std::vector<std::string> problems;   // every Error / Warning line, verbatim
  std::string output;
  bool clean() const { return ran && problems.empty() && critical && total; }
};
MultStaResult staMult(const std::string& libPath, const std::string& netlistPath, const std::string& top,
                      double slew, double load, double periodFactor, double activity, const std::string& workDir,
                      int paths = 1);

// sta/mult_path.tcl: the arrival of one path with fixed edges at each pin ("r a[3] f _0998_/Y ...").
// Throws wudel::Error with OpenSTA's output when it times no such path.
double staPathArrival(const std::string& libPath, const std::string& netlistPath, const std::string& top,
                      double slew, double load, const std::vector<PathPoint>& through, const std::string& workDir);

// The same path timed both ways OpenSTA can (sta/mult_path.tcl with WUDEL_STAGES): graph-based, and
// path-based, each stage's input slew the output slew of the path's own arc before it
// (report_dcalc per stage, set_assigned_transition on the next stage's input pin).
// `stageInputs` names each gate's input pin on the path, in path order.
struct StaPathTiming {
  double graphBased = 0, pathBased = 0;   // library time unit
};
StaPathTiming staPathTiming(const std::string& libPath, const std::string& netlistPath, const std::string& top,
                            double slew, double load, const std::vector<PathPoint>& through,
                            const std::vector<std::string>& stageInputs, const std::string& workDir);

}  // namespace wudel
