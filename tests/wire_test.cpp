// The wire domain (src/wudel/wire/): a layer's RC read from a tech LEF, the pi ladder and its
// convergence count, the ladder as SPICE and SPEF, and the wire path's rows: OpenSTA's read of a
// clean and of a garbled SPEF, the path gate just inside and just past the spec's path bound.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <regex>
#include <sstream>
#include <string>

#include "TestPaths.h"
#include "wudel/config/Spec.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/mult/GateNetlist.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/PathGates.h"
#include "wudel/wire/LayerRc.h"
#include "wudel/wire/RcLadder.h"
#include "wudel/wire/WirePathGate.h"

using namespace wudel;

namespace {

// A tech LEF of our own values (not the kit's): a spacing table whose WIDTH words must not be read
// as the layer's width, a quoted property holding a ';', and a second layer after.
const std::string kLef = R"(VERSION 5.7 ;
UNITS
  TIME NANOSECONDS 1 ;
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
  DATABASE MICRONS 1000 ;
END UNITS

LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.2 ;                 # the default width
  SPACINGTABLE
     PARALLELRUNLENGTH 0.0
     WIDTH 0 0.14
     WIDTH 3 0.28 ;
  PROPERTY LEF58_AREA "AREA 0.08 ; WIDTH 9 ;" ;
  EDGECAPACITANCE 4E-5 ;
  CAPACITANCE CPERSQDIST 3E-5 ;
  RESISTANCE RPERSQ 0.1 ;
END met1

LAYER met2
  TYPE ROUTING ;
  WIDTH 0.3 ;
  EDGECAPACITANCE 1E-5 ;
  CAPACITANCE CPERSQDIST 1E-5 ;
  RESISTANCE RPERSQ 0.05 ;
END met2
)";

std::string replaced(std::string s, const std::string& from, const std::string& to) {
  size_t at = s.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  return at == std::string::npos ? s : s.replace(at, from.size(), to);
}

// The message of the Error parseLayerRc throws on `text`, or "" when it throws none.
std::string refusal(const std::string& text, const std::string& layer = "met1") {
  try {
    parseLayerRc(text, "case.tlef", layer);
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

LayerRc caseRc() { return parseLayerRc(kLef, "case.tlef", "met1"); }

WireSpec caseWire(double lengthUm) {
  WireSpec w;
  w.layer = "met1";
  w.lengthUm = lengthUm;
  w.rcCorner = "nom";
  return w;
}

}  // namespace

TEST(Wire, TechLefLayerIsReadWithItsUnits) {
  auto rc = caseRc();
  EXPECT_EQ(rc.defaultWidthUm, 0.2);
  EXPECT_EQ(rc.rPerSquare, 0.1);
  EXPECT_EQ(rc.cPerSquareUm, 3e-5);
  EXPECT_EQ(rc.edgeCPerUm, 4e-5);
  EXPECT_DOUBLE_EQ(rc.ohmPerUm(0.2), 0.5);
  EXPECT_DOUBLE_EQ(rc.pfPerUm(0.2), 3e-5 * 0.2 + 2 * 4e-5);
  EXPECT_DOUBLE_EQ(rc.ohmPerUm(0.4), 0.25);
  EXPECT_THROW(rc.ohmPerUm(0.1), Error);   // below the layer's width
  auto m2 = parseLayerRc(kLef, "case.tlef", "met2");
  EXPECT_EQ(m2.rPerSquare, 0.05);
  EXPECT_EQ(m2.defaultWidthUm, 0.3);
}

// Every way the file can be wrong stops the read with one line naming the file.
TEST(Wire, GarbledOrIncompleteTechLefIsRefusedInOneLine) {
  auto expectOneLine = [](const std::string& msg, const std::string& says) {
    EXPECT_NE(msg.find(says), std::string::npos) << msg;
    EXPECT_NE(msg.find("case.tlef"), std::string::npos) << msg;
    EXPECT_EQ(msg.find('\n'), std::string::npos) << msg;
  };
  expectOneLine(refusal(kLef, "met9"), "no LAYER met9");
  expectOneLine(refusal(replaced(kLef, "RPERSQ 0.1 ;", "RPERSQ 0.1x ;")), "'0.1x' is not a positive number");
  expectOneLine(refusal(replaced(kLef, "RPERSQ 0.1 ;", "RPERSQ -0.1 ;")), "not a positive number");
  expectOneLine(refusal(replaced(kLef, "CPERSQDIST 3E-5 ;", "CPERSQDIST 3E-5 7 ;")), "values, expected 2");
  expectOneLine(refusal(replaced(kLef, "  RESISTANCE RPERSQ 0.1 ;\n", "")), "states no RESISTANCE RPERSQ");
  expectOneLine(refusal(replaced(kLef, "  EDGECAPACITANCE 4E-5 ;\n", "")), "states no EDGECAPACITANCE");
  expectOneLine(refusal(replaced(kLef, "  WIDTH 0.2 ;", "")), "states no WIDTH");
  expectOneLine(refusal(replaced(kLef, "END met1", "")), "has no END met1");
  expectOneLine(refusal(replaced(kLef, "  EDGECAPACITANCE 4E-5 ;", "  EDGECAPACITANCE 4E-5 ;\n  EDGECAPACITANCE 5E-5 ;")),
                "EDGECAPACITANCE twice");
  expectOneLine(refusal(replaced(kLef, "RESISTANCE OHMS 1", "RESISTANCE KOHMS 1")), "no UNITS block");
  // The line of the bad value is named.
  EXPECT_NE(refusal(replaced(kLef, "RPERSQ 0.1 ;", "RPERSQ x ;")).find("case.tlef:20:"), std::string::npos);
}

// The kit's own files: every pair the spec names reads, the corners in the order min < nom < max
// for resistance (read here, never written down), and a layer the kit lacks fails.
TEST(Wire, KitTechLefsReadAtEverySpecCorner) {
  auto kit = test::kit();
  double r[3] = {0, 0, 0};
  int i = 0;
  for (const char* corner : {"min", "nom", "max"}) {
    auto rc = readLayerRc(techLefPath(kit, corner), spec().wires.pathLayer);
    EXPECT_GT(rc.ohmPerUm(rc.defaultWidthUm), 0);
    EXPECT_GT(rc.pfPerUm(rc.defaultWidthUm), 0);
    r[i++] = rc.rPerSquare;
  }
  EXPECT_LT(r[0], r[1]);
  EXPECT_LT(r[1], r[2]);
  EXPECT_THROW(readLayerRc(techLefPath(kit, "nom"), "met9"), Error);
  EXPECT_THROW(techLefPath(kit, "typ"), Error);
  for (auto& [process, rc] : spec().rcCorner) EXPECT_EQ(rcCornerFor(process), rc);
  EXPECT_THROW(rcCornerFor("fs"), Error);
}

TEST(Wire, PiLadderHoldsTheWireTotals) {
  auto l = rcLadder(caseRc(), caseWire(1000), 8);
  EXPECT_DOUBLE_EQ(l.totalOhm, 500);
  EXPECT_DOUBLE_EQ(l.totalPf, 1000 * (3e-5 * 0.2 + 8e-5));
  double c = 0;
  for (int k = 0; k <= 8; ++k) c += l.nodePf(k);
  EXPECT_NEAR(c, l.totalPf, 1e-15);
  EXPECT_DOUBLE_EQ(l.nodePf(0), l.totalPf / 16);
  EXPECT_DOUBLE_EQ(l.nodePf(8), l.totalPf / 16);
  EXPECT_DOUBLE_EQ(l.nodePf(3), l.totalPf / 8);
  EXPECT_THROW(rcLadder(caseRc(), caseWire(0), 4), Error);
  EXPECT_THROW(rcLadder(caseRc(), caseWire(100), 0), Error);
}

// The step delay against the two answers known in closed form: one pi segment into no load is an
// RC of R and C/2 (ln 2 R C / 2), and the distributed line's 50 % delay is 0.377 R C (Sakurai).
TEST(Wire, LadderStepDelayMatchesClosedForms) {
  auto one = rcLadder(caseRc(), caseWire(1000), 1);
  double rc = one.totalOhm * one.totalPf * 1e-12;
  EXPECT_NEAR(ladderStepDelay(one, 0, 0) / (std::log(2) * rc / 2), 1, 1e-3);
  // A driver resistance alone into the whole C: ln 2 (Rd + ...) grows with Rd.
  EXPECT_GT(ladderStepDelay(one, 1000, 0), ladderStepDelay(one, 0, 0));
  auto fine = rcLadder(caseRc(), caseWire(1000), 256);
  EXPECT_NEAR(ladderStepDelay(fine, 0, 0) / rc, 0.377, 0.003);
  // A load at the far end adds about ln 2 R CL.
  double cl = one.totalPf;
  double withLoad = ladderStepDelay(fine, 0, cl) - ladderStepDelay(fine, 0, 0);
  EXPECT_GT(withLoad, 0.5 * std::log(2) * rc);
}

// The convergence count stops at the first doubling that changes the delay by less than the
// fraction, and not before it; no such N within the count is an error.
TEST(Wire, ConvergenceCountIsTheFirstDoublingWithinTheFraction) {
  auto rc = caseRc();
  auto w = caseWire(1000);
  const double f = spec().wires.ladderConvergence;
  int n = convergedSegments(rc, w, 0);
  ASSERT_GE(n, 2);
  auto d = [&](int k) { return ladderStepDelay(rcLadder(rc, w, k), 0, 0); };
  EXPECT_LT(std::fabs(d(n) - d(n / 2)), f * d(n));
  if (n >= 4) EXPECT_GE(std::fabs(d(n / 2) - d(n / 4)), f * d(n / 2));
  EXPECT_THROW(convergedSegments(rc, w, 0, f, n / 2), Error);
  EXPECT_EQ(convergedSegments(rc, w, 0, f, n), n);
  // A looser fraction never asks for more segments.
  EXPECT_LE(convergedSegments(rc, w, 0, 10 * f, 256), n);
}

// The ladder written two ways holds the same elements: SPICE between the path's nodes, SPEF
// between the driver's and the receiver's pins, both summing to the wire's totals.
TEST(Wire, SpiceAndSpefHoldTheSameLadder) {
  auto l = rcLadder(caseRc(), caseWire(500), 4);
  auto spice = ladderSpice(l, "n1", "n1", "n1_far");
  auto spef = ladderSpef(l, "top", "n1", "u1:Y", "u2:A");
  double rSpice = 0, cSpice = 0, rSpef = 0, cSpef = 0;
  std::istringstream in(spice);
  int rs = 0, cs = 0;
  for (std::string line; std::getline(in, line);) {
    std::istringstream ls(line);
    std::string name, a, b, v;
    ls >> name >> a >> b >> v;
    if (name.rfind("RW_", 0) == 0) rSpice += std::stod(v), ++rs;
    if (name.rfind("CW_", 0) == 0) {
      cSpice += std::stod(v), ++cs;
      EXPECT_EQ(b, "0") << line;
    }
  }
  EXPECT_EQ(rs, 4);
  EXPECT_EQ(cs, 5);
  EXPECT_NE(spice.find("RW_n1_1 n1 n1_w1 "), std::string::npos) << spice;
  EXPECT_NE(spice.find("RW_n1_4 n1_w3 n1_far "), std::string::npos) << spice;
  std::istringstream sp(spef);
  std::string section;
  for (std::string line; std::getline(sp, line);) {
    if (line.rfind("*", 0) == 0) {
      section = line;
      continue;
    }
    std::istringstream ls(line);
    std::vector<std::string> f;
    for (std::string w; ls >> w;) f.push_back(w);
    if (section == "*CAP" && f.size() == 3) cSpef += std::stod(f[2]);
    if (section == "*RES" && f.size() == 4) rSpef += std::stod(f[3]);
  }
  EXPECT_NEAR(rSpice, l.totalOhm, 1e-9 * l.totalOhm);
  EXPECT_NEAR(cSpice, l.totalPf * 1e-12, 1e-9 * l.totalPf * 1e-12);
  EXPECT_NEAR(rSpef, l.totalOhm, 1e-9 * l.totalOhm);
  EXPECT_NEAR(cSpef, l.totalPf, 1e-9 * l.totalPf);
  EXPECT_NE(spef.find("*D_NET n1 "), std::string::npos);
  EXPECT_NE(spef.find("*I u1:Y O"), std::string::npos);
  EXPECT_NE(spef.find("*I u2:A I"), std::string::npos);
  EXPECT_NE(spef.find("1 u1:Y n1:1 "), std::string::npos) << spef;
  EXPECT_NE(spef.find("4 n1:3 u2:A "), std::string::npos) << spef;
}

// The path's two netlists: OpenSTA's net n1 joins u1's output and u2.A; the deck's u2.A sits on
// the ladder's far node; the SPEF names the driver's own output pin.
TEST(Wire, PathNetlistsPutTheWireBetweenDriverAndReceiver) {
  auto kit = test::kit();
  auto cells = CellNetlist::readFile(kit.cellNetlist());
  WireSpec w = caseWire(1000);
  auto l = rcLadder(caseRc(), w, 2);
  for (auto [driver, out] : {std::pair<std::string, std::string>{"inv_1", "Y"}, {"buf_8", "X"}}) {
    SCOPED_TRACE(driver);
    auto path = wirePathDescription(driver, w);
    EXPECT_EQ(path.name, "wire_" + driver + "_met1_1000um");
    EXPECT_EQ(path.inverts(), driver == "buf_8");
    auto net = pathNetlist(path, 1);
    EXPECT_EQ(net.instance("u1").pins.at(out), "n1");
    EXPECT_EQ(net.instance("u2").pins.at("A"), "n1");
    auto spice = wirePathSpice(net, cells, l);
    std::regex u2("(^|\\n)Xu2 n1_far ");
    EXPECT_TRUE(std::regex_search(spice, u2)) << spice;
    EXPECT_NE(spice.find("RW_n1_2 n1_w1 n1_far"), std::string::npos) << spice;
    EXPECT_NE(wirePathSpef(net, l).find("*I u1:" + out + " O"), std::string::npos);
  }
  EXPECT_THROW(wirePathDescription("nand2_1", w), Error);
}

// sta/wire_path.tcl's output: each Warning falls to the step it follows; a script that stopped
// early is no run.
TEST(Wire, StaOutputProblemsFallToTheirStep) {
  const std::string ok = "@@ phase spef\n@@ phase report\n@@ path_type rise max\n@@ rise 0.1 0.05\n@@ path_type fall max\n"
                         "@@ fall 0.2 0.06\n@@ phase sdf_write\n@@ phase sdf_read\n@@ phase sdf_report\n"
                         "@@ path_type rise max\n@@ sdf_rise 0.1 0.05\n@@ path_type fall max\n@@ sdf_fall 0.2 0.06\n@@ phase end\n";
  auto t = judgeStaWirePath(ok, 0);
  EXPECT_TRUE(t.ran) << t.flag;
  EXPECT_TRUE(t.spefProblems.empty() && t.sdfReadProblems.empty() && t.sdfWriteProblems.empty());
  EXPECT_DOUBLE_EQ(t.spef.fallNs, 0.2);
  EXPECT_DOUBLE_EQ(t.sdf.riseSlewNs, 0.05);
  auto warned = judgeStaWirePath(replaced(ok, "@@ phase sdf_report\n", "Warning: something in the SDF\n@@ phase sdf_report\n"), 0);
  EXPECT_TRUE(warned.ran);
  EXPECT_EQ(warned.sdfReadProblems.size(), 1u);
  EXPECT_TRUE(warned.spefProblems.empty());
  auto spefWarned = judgeStaWirePath(replaced(ok, "@@ phase report\n", "Warning: x.spef line 3, syntax\n@@ phase report\n"), 0);
  EXPECT_EQ(spefWarned.spefProblems.size(), 1u);
  EXPECT_FALSE(judgeStaWirePath(replaced(ok, "@@ phase end\n", ""), 0).ran);
  EXPECT_FALSE(judgeStaWirePath(ok, 1).ran);
  EXPECT_FALSE(judgeStaWirePath(replaced(ok, "@@ path_type fall max\n@@ fall", "@@ path_type fall min\n@@ fall"), 0).ran);
}

namespace {

// Both edges measured at spiceNs; OpenSTA exact on one edge and staNs on the other (fall unless
// `offEdgeRises`), so that the row must take the worse edge whichever it is.
WirePathResult measuredPath(double staNs, double spiceNs, bool offEdgeRises = false) {
  WirePathResult r;
  r.sta.ran = true;
  for (auto* e : {&r.rise, &r.fall}) {
    e->corner = Corner{"tt", 25, 1.8};
    e->path = "wire_met1_1000um";
    e->measured = true;
    e->staNs = spiceNs;
    e->spiceNs = spiceNs;
  }
  r.rise.edge = "rise";
  r.fall.edge = "fall";
  (offEdgeRises ? r.rise : r.fall).staNs = staNs;
  return r;
}

const SummaryRow* row(const std::vector<SummaryRow>& rows, const std::string& prefix) {
  for (auto& r : rows)
    if (r.name.rfind(prefix, 0) == 0) return &r;
  return nullptr;
}

}  // namespace

// The path row just inside and just past the spec's path bound, on both sides, with one edge
// failing while the other is exact; the SPEF and SDF rows fail on one warning each and when
// OpenSTA did not get that far.
TEST(Wire, PathRowsJustInsideAndJustPastTheirBounds) {
  const double b = spec().bounds.pathWorst;
  for (bool rises : {false, true})
  for (double sign : {1.0, -1.0}) {
    auto inside = wirePathRows(measuredPath(1 + sign * b * 0.999, 1, rises));
    auto past = wirePathRows(measuredPath(1 + sign * b * 1.001, 1, rises));
    const std::string name = "wire_paths_tt_025C_1v80_wire_met1_1000um_fo1_worst_abs_rel_error";
    ASSERT_TRUE(row(inside, name) && row(past, name));
    EXPECT_TRUE(row(inside, name)->pass);
    EXPECT_FALSE(row(past, name)->pass);
    EXPECT_EQ(row(inside, name)->bound, b);
  }
  auto clean = wirePathRows(measuredPath(1, 1));
  for (const char* p : {"wire_spef_tt_025C_1v80_wire_met1_1000um_read_problems", "wire_sdf_tt_025C_1v80_wire_met1_1000um_write_problems",
                        "wire_sdf_tt_025C_1v80_wire_met1_1000um_read_problems"}) {
    ASSERT_TRUE(row(clean, p)) << p;
    EXPECT_TRUE(row(clean, p)->pass) << p;
  }
  auto r = measuredPath(1, 1);
  r.sta.sdfReadProblems = {"Warning: x"};
  auto rows = wirePathRows(r);
  EXPECT_FALSE(row(rows, "wire_sdf_tt_025C_1v80_wire_met1_1000um_read_problems")->pass);
  EXPECT_TRUE(row(rows, "wire_spef_tt_025C_1v80_wire_met1_1000um_read_problems")->pass);
  auto stopped = measuredPath(1, 1);
  stopped.sta.ran = false;
  for (auto* e : {&stopped.rise, &stopped.fall}) e->measured = false, e->staFailed = true;
  for (auto& x : wirePathRows(stopped)) EXPECT_FALSE(x.pass) << x.name;
}

// OpenSTA on the path with the kit's shipped tt library (read, never copied): a clean SPEF reads and
// its SDF goes out and back with no warning; a garbled SPEF fails the SPEF row.
TEST(Wire, OpenStaReadsOurSpefAndSdfAndRefusesAGarbledSpef) {
  auto kit = test::kit();
  const std::string dir = test::freshDir("wire_sta");
  const std::string lib = kit.shippedLiberty("tt_025C_1v80");
  WireSpec w = caseWire(spec().wires.pathLengthUm);
  w.layer = spec().wires.pathLayer;
  auto rc = readLayerRc(techLefPath(kit, "nom"), w.layer);
  auto ladder = rcLadder(rc, w, convergedSegments(rc, w, 0));
  auto net = pathNetlist(wirePathDescription(kWirePathDriver, w), 1);
  writeFileAtomic(dir + "/p.v", pathVerilog(net));
  const std::string spef = wirePathSpef(net, ladder);
  writeFileAtomic(dir + "/p.spef", spef);
  auto t = staWirePath(lib, dir + "/p.v", net.module, dir + "/p.spef", dir + "/p.sdf", 0.03, 0.03, 0, dir + "/sta");
  ASSERT_TRUE(t.ran) << t.flag;
  EXPECT_TRUE(t.spefProblems.empty()) << t.spefProblems.front();
  EXPECT_TRUE(t.sdfWriteProblems.empty());
  EXPECT_TRUE(t.sdfReadProblems.empty()) << t.sdfReadProblems.front();
  EXPECT_GT(t.spef.riseNs, 0);
  // The SDF carries the same timing (to its digits).
  EXPECT_NEAR(t.sdf.riseNs, t.spef.riseNs, 1e-3 * t.spef.riseNs);
  EXPECT_NEAR(t.sdf.fallNs, t.spef.fallNs, 1e-3 * t.spef.fallNs);
  // Garbled: a resistor with no value, and a net the design lacks.
  // The first resistor's value made a word.
  size_t res = spef.find("*RES\n");
  ASSERT_NE(res, std::string::npos);
  size_t valueAt = spef.rfind(' ', spef.find('\n', res + 5)) + 1;
  std::string badValue = spef.substr(0, valueAt) + "x" + spef.substr(valueAt);
  for (auto& bad : {badValue, replaced(spef, "*D_NET n1 ", "*D_NET n9 ")}) {
    writeFileAtomic(dir + "/bad.spef", bad);
    auto g = staWirePath(lib, dir + "/p.v", net.module, dir + "/bad.spef", dir + "/bad.sdf", 0.03, 0.03, 0, dir + "/sta_bad");
    WirePathResult r;
    r.sta = g;
    r.rise = r.fall = PathGateResult{};
    r.rise.corner = r.fall.corner = Corner{"tt", 25, 1.8};
    r.rise.path = r.fall.path = "p";
    bool failed = false;
    for (auto& x : wirePathRows(r))
      if (x.name.rfind("wire_spef_", 0) == 0) failed = !x.pass;
    EXPECT_TRUE(failed) << bad;
  }
  std::filesystem::remove_all(dir);
}
