#pragma once
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "wudel/char/DriverWaveform.h"
#include "wudel/char/ReceiverLoad.h"
#include "wudel/config/Corner.h"
#include "wudel/edge/EdgeFamily.h"
#include "wudel/logic/Arc.h"

namespace wudel {

class CellNetlist;
class Engine;
class Kit;
struct LibertyHeader;

// The declared edge chosen by rule over the family of real drivers (README, "Input edges and
// loads"). At each rule slew and for each edge of the driven pin:
//  - the family is every member of ruleFamily() whose edge reached the slew (EdgeFamily.h), each
//    scaled in time to the slew exactly;
//  - the candidates are those members and the family's median shape (medianEdge);
//  - every member and every candidate drives the sample arcs (ruleSampleArcs) at the sample loads
//    (the index's first and middle load), with the tables' own load (load_model);
//  - a candidate's error against a member is (d_candidate - d_member) / max(|d_member|, tr_member),
//    tr the member's output transition (the held-out check's reference); its worst is the largest
//    |error| over the members, arcs and loads;
//  - the declared edge is the candidate with the least worst error (minimaxCandidate; on a tie the
//    first: members in ruleFamily() order, then the median).
// Between two rule slews the declared edge's level times are linear in slew (as OpenSTA and the
// independent check read a normalized_driver_waveform between its rows), so the library's own rows
// and any off-grid slew carry the same edge; below the first and above the last rule slew with a
// choice, that choice's edge scaled in time. A rule slew where no member reached has no choice.

// inv_1, nand2_1 (A; B = 1) and nor2_1 (A; B = 0) at fanouts 1, 2, 4 and 8: the family of
// edgeFamily() without inv_4, whose edges are inv_1's (a stage of inv_4 into inv_4 inputs is inv_1's
// scaled: equal shapes in samples/edge_shapes.md), and without buf_1, a buffer that restores its edge
// and reached few slews (samples/edge_shapes.md).
std::vector<EdgeMember> ruleFamily();

// The rule's slews on a corner's slew index: every fourth point, the first and the last among them.
std::vector<double> ruleSlews(const std::vector<double>& index);

// The arcs every member and candidate drives: inv_1 A->Y and nand3_2 A->Y (B = C = 1), both
// negative_unate: a rising input edge is judged on cell_fall.
std::vector<Arc> ruleSampleArcs(const CellNetlist& netlist);
// The index's first and middle load.
std::vector<double> ruleSampleLoads(const std::vector<double>& loads);

// errors[c][k]: candidate c's error against observation k. The candidate with the least largest
// |error|, the first on a tie. Throws Error when there is no candidate or a row is empty.
size_t minimaxCandidate(const std::vector<std::vector<double>>& errors);

// An edge (seconds per level of driverLevelsMeasured(), increasing) scaled in time so that its
// 20-80 % time is targetS, from 0 at its first level.
std::vector<double> scaledEdge(const std::vector<double>& times, double targetS);

// The family's median shape at one slew: per level the median of the members' times (each first
// scaled to targetS), scaled again to targetS (the medians' 20-80 % time is not the target's).
// The median of an even count is the mean of the middle two.
std::vector<double> medianEdge(const std::vector<std::vector<double>>& times, double targetS);

// The declared edge at each of `slews` (library unit) from the chosen edges at the rule slews
// `at` (ascending, library unit; chosen[i] in seconds, scaled to at[i]): linear in slew between two
// of them, scaled in time beyond the first and the last. Throws Error when `at` is empty.
std::vector<std::vector<double>> declaredTimes(const std::vector<double>& at,
                                               const std::vector<std::vector<double>>& chosen,
                                               const std::vector<double>& slews);

struct EdgeRuleChoice {
  Corner corner;
  double slewNs = 0;           // the rule slew (library unit)
  bool rising = true;          // the driven pin's edge
  int members = 0;             // members whose edge reached the slew
  std::string chosen;          // the candidate with the least worst error; empty: no member reached
  // Per candidate (each member that reached, then "median"), and after them "inv_1_chain" (the
  // chain edge the library declared before: two inv_1 stages into receivers that each drive four
  // inv_1, templates/driver_waveform.sp), reported and never chosen: the worst |delay error| over
  // the family on the sample.
  std::vector<std::pair<std::string, double>> worst;
  double chosenWorst() const;
};

struct DeclaredEdges {
  DriverWaveforms waveforms;           // at the corner's slews, the library's declared edge
  std::vector<EdgeRuleChoice> choices;
};

// The rule at one corner on its slew index and load index (library units), with the tables' load:
// receivers for load_model gates, none for a capacitor. A flagged member edge or sample point flags
// the corner's every edge (waveforms.flag()), never gives a default.
DeclaredEdges chooseDeclaredEdges(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                                  const Corner& corner, const std::vector<double>& slews,
                                  const std::vector<double>& loads, const std::optional<ReceiverLoad>& receivers);

// char/edge_rule.csv: one row per corner, rule slew, edge and candidate.
std::string edgeRuleCsv(const std::vector<EdgeRuleChoice>& choices);

}  // namespace wudel
