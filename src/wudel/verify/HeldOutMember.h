#pragma once
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/edge/EdgeFamily.h"
#include "wudel/verify/HeldOut.h"

namespace wudel {

class CellNetlist;
class Engine;
class Kit;
struct LibertyHeader;

// The held-out check a second time with a member of the family of real drivers (EdgeFamily.h) in
// place of the declared edge: the same points, each direct run driven by the member's own edge at
// the point's slew (scaled in time to it exactly; a point where the member's rising or falling edge
// does not reach the slew is left out), against the same table lookups. What the tables cost a
// real driver that is not the declared edge; reported beside the declared edge's worst, not gated.

// The member with the chain edge declared (declared_edge: chain): inv_1 at fanout 4, the chain's own
// cell and fanout with the family's load (gates whose outputs are open), so that the two differ in
// the load's own fanout alone.
const char* chainHeldOutMember();
// The member for a corner with the rule's edge declared, from char/edge_rule.csv (EdgeRule.h): of the members the rule never
// chose at that corner, the one whose worst delay error as a candidate is the largest (the family's
// farthest from the declared edge). Throws Error when the file has no member row for the corner.
std::string heldOutMemberName(const std::string& edgeRuleCsvPath, const std::string& corner);
// The rule's family member of that name; throws Error when there is none.
EdgeMember ruleFamilyMember(const std::string& name);

struct HeldOutMemberRun {
  std::vector<ArcTables> direct;   // paired, as measureHeldOut's
  size_t pointsLeftOut = 0;        // points whose slew the member's edge did not reach
};
HeldOutMemberRun measureHeldOutMember(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                                      const HeldOutPlan& plan, const EdgeMember& member);

}  // namespace wudel
