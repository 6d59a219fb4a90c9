#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>

#include "TestPaths.h"
#include "wudel/compare/ChainDeck.h"
#include "wudel/compare/CompareRun.h"
#include "wudel/compare/DelayModels.h"
#include "wudel/compare/ErrorTables.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/report/CompareSection.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

// A Vgs = Vds curve on the sweep's 0.01 V grid from a current law (the oracle's input).
IvCurve diagonalOf(const std::function<double(double)>& id) {
  IvCurve c;
  for (int i = 0; i <= 180; ++i) c.x.push_back(i * 0.01), c.id.push_back(id(i * 0.01));
  return c;
}

// tt, 25 C parameters as `wudel device` extracted and fitted them on this kit (params.csv, fits.csv):
// nfet_01v8 w=0.65 l=0.15 and pfet_01v8_hvt w=1 l=0.15; their Vgs = Vds current here from the
// subthreshold fit (the oracle needs some current; these tests do not judge its shape).
EdgeDevice nfet() {
  EdgeDevice d;
  d.model = "sky130_fd_pr__nfet_01v8";
  d.vthRegion = 0.637931;
  d.vthShockley = 0.594553;
  d.vthAlpha = 0.747809;
  d.alpha = 1.37487;
  d.m = 1.52186;
  d.dibl = 0.054709;
  d.sub = SubthresholdParams{6.86217e-05, 0.637931, 1.50303, 0.0694903, 0.65 / 0.15, 25};
  d.diag = diagonalOf([&](double v) { return d.sub.current(v, v); });
  return d;
}
EdgeDevice pfetHvt() {
  EdgeDevice d;
  d.model = "sky130_fd_pr__pfet_01v8_hvt";
  d.vthRegion = 0.817224;
  d.vthShockley = 0.76836;
  d.vthAlpha = 0.860734;
  d.alpha = 1.61865;
  d.m = 2.09761;
  d.dibl = 0.0729216;
  d.sub = SubthresholdParams{0.00012878, 0.817224, 1.76156, 0.0639238, 1.0 / 0.15, 25};
  d.diag = diagonalOf([&](double v) { return d.sub.current(v, v); });
  return d;
}

// One inv_1 chain deck (five stages, 10 pF at the end) at a super- and four subthreshold VDDs.
const ChainOutcome& inv1Chain() {
  static ChainOutcome outcome = [] {
    auto kit = test::kit();
    auto netlist = CellNetlist::readFile(kit.cellNetlist());
    auto specs = chainSpecs("sky130_fd_sc_hd__inv_1", netlist, "tt", 25, {1.8, 0.40, 0.35, 0.30, 0.25});
    EXPECT_EQ(specs.size(), 1u);
    auto dir = fs::temp_directory_path() / ("wudel-compare-" + std::to_string(::getpid()));
    Engine engine(kit, (dir / "cache").string(), (dir / "work").string(), 1);
    auto result = engine.run(chainJob(specs.at(0), netlist.cell("sky130_fd_sc_hd__inv_1"), kit));
    return ChainOutcome{specs[0], chainPoints(specs[0], result)};
  }();
  return outcome;
}

}  // namespace

// Each expected value is the law's delay ratio in closed form, written out in the comment above it
// from the parameters of `d` (VT at 25 C = 0.0256926 V).
TEST(DelayModels, PredictionsMatchTheLawsClosedFormRatios) {
  EdgeDevice d;
  d.vthShockley = 0.5;
  d.vthAlpha = 0.4;
  d.alpha = 1.5;
  d.dibl = 0.05;
  d.m = 1.5;
  d.sub = SubthresholdParams{1e-3, 0.7, 1.4, 0.05, 4, 25};
  d.vthRegion = 0.7;
  d.diag = diagonalOf([](double v) { return 1e-9 * std::exp(30 * v); });
  // (1/0.5^2) / (1.8/1.3^2) = 3.75556
  EXPECT_NEAR(*predictDelay(DelayModel::Shockley, d, 1.0, 1.8, 1e-11, 25), 3.755556e-11, 1e-16);
  // (1/0.6^1.5) / (1.8/1.4^1.5) = 1.980125
  EXPECT_NEAR(*predictDelay(DelayModel::AlphaPower, d, 1.0, 1.8, 1.0, 25), 1.980125, 1e-5);
  // exp(-0.05 (0.25 - 0.30) / (2 * 1.5 * 0.0256926)) = 1.032967
  EXPECT_NEAR(*predictDelay(DelayModel::SubthresholdThesis, d, 0.25, 0.30, 1.0, 25), 1.032967, 1e-5);
  // (0.25/0.30) exp(-(1 + 0.05)(0.25 - 0.30) / (1.4 * 0.0256926)) = 3.586741
  EXPECT_NEAR(*predictDelay(DelayModel::Subthreshold, d, 0.25, 0.30, 1.0, 25), 3.586741, 1e-5);
  // Oracle: (1.0 / (1e-9 e^30)) / (1.8 / (1e-9 e^54)) = e^24 / 1.8 = 1.4716179e10
  EXPECT_NEAR(*predictDelay(DelayModel::Oracle, d, 1.0, 1.8, 1.0, 25) / 1.4716179e10, 1.0, 1e-6);
  // Off the sweep's grid its current is log-linear between the grid points: exact for e^(30 V).
  // (0.305 e^(-9.15)) / (0.30 e^(-9)) = 0.875053
  EXPECT_NEAR(*predictDelay(DelayModel::Oracle, d, 0.305, 0.30, 1.0, 25), 0.875053, 1e-6);
  // Outside the sweep, no current and no value.
  EXPECT_FALSE(predictDelay(DelayModel::Oracle, d, 1.85, 1.8, 1.0, 25));
  // Thesis eq. 5.4 with It(VDD) kept, m VT = 0.0385389, lambda = 0.05:
  //   B(V) = (V/40 + mVT) e^(-V/(40 mVT)) - (V/20 + mVT) e^(-V/(20 mVT)), g = B / (V e^((V - 0.7)/mVT))
  //   B(0.25) = 1.182639e-3, B(0.30) = 1.619965e-3; g(0.25)/g(0.30) = 3.206106
  EXPECT_NEAR(*predictDelay(DelayModel::SubthresholdRestored, d, 0.25, 0.30, 1.0, 25), 3.206106, 1e-5);
  // ... where eq. 5.6 as written, with the current held, gives 1.03297 (above).
  // Above-threshold laws have no value at or below their Vth.
  EXPECT_FALSE(predictDelay(DelayModel::Shockley, d, 0.5, 1.8, 1.0, 25));
  EXPECT_FALSE(predictDelay(DelayModel::AlphaPower, d, 0.3, 1.8, 1.0, 25));
  // A prediction that underflows has no value (it is not a delay of 0 s):
  // exp(-(1.05)(1.8 - 0.05)/(1.4 VT)) ~ 1e-22, times 1e-300 s.
  EXPECT_FALSE(predictDelay(DelayModel::Subthreshold, d, 1.8, 0.05, 1e-300, 25));
  // Calibration: at the reference VDD every model returns the measured delay.
  for (auto m : allDelayModels()) EXPECT_NEAR(*predictDelay(m, d, 1.8, 1.8, 2e-11, 25), 2e-11, 1e-20);
}

TEST(DelayModels, ThesisPvtRatiosAndPerturbedPredictions) {
  // (0.30/0.35) exp((0.30 - 0.35)/(1.5 VT)) and exp(0.03/(1.5 VT)), VT at 25 C = 0.0256926 V
  EXPECT_NEAR(thesisVddRatio(0.30, 0.35, 1.5, 25), 0.2342088, 1e-6);
  EXPECT_NEAR(thesisVthRatio(0.03, 1.5, 25), 2.178061, 1e-5);
  // (298.15/398.15)^0.15 exp((0.7 + 0.25 - 0.3)(298.15 - 398.15) q/(1.5 k 298.15 398.15))
  EXPECT_NEAR(thesisTempRatio(25, 125, 0.7, 0.3, 1.5), 0.0138496, 1e-6);
  // A Vth shift seen by the subthreshold model at one VDD: exp(dVth/(n VT)).
  EdgeDevice nom;
  nom.sub = SubthresholdParams{1e-3, 0.7, 1.4, 0.05, 4, 25};
  EdgeDevice up = nom;
  up.sub.vth += 0.03;
  EXPECT_NEAR(*predictPerturbed(DelayModel::Subthreshold, nom, up, 0.3, 0.3, 25, 25, 1.0),
              std::exp(0.03 / (1.4 * 0.0256926)), 1e-4);
}

TEST(ErrorTables, RegionsAndSummaryStatistics) {
  EXPECT_EQ(vddRegion(0.30, 0.74), "sub");
  EXPECT_EQ(vddRegion(0.74, 0.74), "near");
  EXPECT_EQ(vddRegion(0.93, 0.74), "near");
  EXPECT_EQ(vddRegion(0.95, 0.74), "super");
  std::vector<ErrorPoint> pts;
  for (double pred : {1.1, 0.8, 1.5}) {
    ErrorPoint p;
    p.model = "shockley";
    p.edge = "fall";
    p.region = "sub";
    p.measured = 1.0;
    p.predicted = pred;
    pts.push_back(p);
  }
  ErrorPoint undefinedPoint = pts[0];
  undefinedPoint.predicted.reset();
  pts.push_back(undefinedPoint);
  auto s = findSummary(summarise(pts), "shockley", "fall", "sub");
  ASSERT_TRUE(s);
  EXPECT_EQ(s->count, 3);
  EXPECT_EQ(s->undefined, 1);
  EXPECT_NEAR(s->median, 0.2, 1e-12);
  EXPECT_NEAR(s->mean, (0.1 + 0.2 + 0.5) / 3, 1e-12);
  EXPECT_NEAR(s->worst, 0.5, 1e-12);
  EXPECT_NEAR(s->worstFactor, 1.5, 1e-12);
  // A calibration point predicts itself: counted apart, never in the statistics.
  ErrorPoint cal = pts[0];
  cal.predicted = 1.0;
  cal.calibration = true;
  cal.region = "super";
  pts.push_back(cal);
  auto withCal = summarise(pts);
  auto sub = findSummary(withCal, "shockley", "fall", "sub");
  auto super = findSummary(withCal, "shockley", "fall", "super");
  auto near = findSummary(withCal, "shockley", "fall", "near");
  ASSERT_TRUE(sub && super && near);
  EXPECT_EQ(sub->count, 3);
  EXPECT_NEAR(sub->median, 0.2, 1e-12);
  EXPECT_EQ(super->count, 0) << "a region holding only its calibration point has no predicted point";
  EXPECT_EQ(super->calibration, 1);
  EXPECT_EQ(near->count + near->calibration + near->undefined, 0) << "an empty region still has its row";
  EXPECT_NE(summaryCsv(withCal).find(",shockley,fall,super,0,1,0,,,,"), std::string::npos) << summaryCsv(withCal);
  auto h = histogramCsv(pts, "shockley");
  EXPECT_NE(h.find("shockley,fall,sub,0.1,0.2,1"), std::string::npos) << h;
  EXPECT_NE(h.find("shockley,fall,sub,0.5,0.6,1"), std::string::npos) << h;
  EXPECT_NE(h.find("shockley,fall,sub,-0.2,-0.1,1"), std::string::npos) << h;
}

// |ln(predicted/measured)| weighs x2 and /2 alike; its median and worst are of predicted points
// only, and the worst is the greatest whichever order the points come in.
TEST(ErrorTables, LogErrorTreatsTwiceAndHalfAlike) {
  auto point = [](double predicted) {
    ErrorPoint p;
    p.model = "oracle";
    p.edge = "rise";
    p.region = "near";
    p.measured = 2.0;
    p.predicted = predicted;
    return p;
  };
  EXPECT_NEAR(*point(4.0).logError(), std::log(2.0), 1e-12);
  EXPECT_NEAR(*point(1.0).logError(), std::log(2.0), 1e-12);
  EXPECT_NEAR(*point(1.0).relError(), -0.5, 1e-12) << "the relative error of the same halving is -50 %";
  for (bool reversed : {false, true}) {
    std::vector<ErrorPoint> pts = {point(4.0), point(2.2), point(1.0)};
    if (reversed) std::reverse(pts.begin(), pts.end());
    ErrorPoint none = point(1.0);
    none.predicted.reset();
    pts.push_back(none);
    auto s = findSummary(summarise(pts), "oracle", "rise", "near");
    ASSERT_TRUE(s);
    EXPECT_EQ(s->count, 3);
    EXPECT_EQ(s->undefined, 1) << "a point without a value is counted apart";
    EXPECT_NEAR(s->medianLog, std::log(2.0), 1e-12);
    EXPECT_NEAR(s->worstLog, std::log(2.0), 1e-12);
    EXPECT_NEAR(s->median, 0.5, 1e-12);
    EXPECT_NEAR(s->worst, 1.0, 1e-12);
    std::vector<ErrorPoint> two = {point(2.2), point(8.0)};
    if (reversed) std::reverse(two.begin(), two.end());
    auto t = findSummary(summarise(two), "oracle", "rise", "near");
    EXPECT_NEAR(t->worstLog, std::log(4.0), 1e-12) << "the worst is the greatest, not the least";
    EXPECT_NEAR(t->medianLog, 0.5 * (std::log(1.1) + std::log(4.0)), 1e-12);
  }
  auto csv = summaryCsv(summarise({point(4.0)}));
  EXPECT_NE(csv.find("worst_factor,median_abs_log_error,worst_abs_log_error\n"), std::string::npos) << csv;
  EXPECT_NE(csv.find(",oracle,rise,near,1,0,0,1,1,1,2,0.693147,0.693147\n"), std::string::npos) << csv;
  auto pointsText = pointsCsv({point(1.0)});
  EXPECT_NE(pointsText.find(",-0.5,0.693147,"), std::string::npos) << pointsText;
}

TEST(ChainDeck, StagesFollowTheSubcktPortsAndSideInputs) {
  auto netlist = CellNetlist::readFile(test::kit().cellNetlist());
  auto specs = chainSpecs("sky130_fd_sc_hd__nand3_2", netlist, "tt", 25, {1.8});
  ASSERT_FALSE(specs.empty());
  auto stages = chainStages(netlist.cell("sky130_fd_sc_hd__nand3_2"), specs[0].arc);
  // nand3_2: A B C VGND VNB VPB VPWR Y; the arc from A needs B = C = 1.
  EXPECT_NE(stages.find("X3 n2 vdd vdd 0 0 vdd vdd n3 sky130_fd_sc_hd__nand3_2"), std::string::npos) << stages;
}

TEST(ChainDeck, Inv1MeasuresBothEdgesAtSuperAndSubthresholdVdd) {
  const auto& c = inv1Chain();
  ASSERT_EQ(c.points.size(), 5u);
  for (auto& p : c.points) {
    ASSERT_TRUE(p.ok) << p.vdd << ": " << p.reason;
    EXPECT_GT(p.tphl, 0);
    EXPECT_GT(p.tplh, 0);
    EXPECT_GT(p.stopTime, 4 * std::max(p.tphl, p.tplh)) << "the stop time leaves the output room to settle";
  }
  // 1.8 V: tens of ps; 0.30 V: microseconds (fanout-of-one stage in a chain).
  EXPECT_LT(c.points[0].tphl, 200e-12);
  EXPECT_LT(c.points[0].tplh, 200e-12);
  EXPECT_GT(c.points[3].tphl, 1e-6);
  EXPECT_GT(c.points[3].tplh, 1e-6);
  // Delay grows as VDD falls through subthreshold.
  for (size_t i = 1; i + 1 < c.points.size(); ++i) {
    EXPECT_LT(c.points[i].tphl, c.points[i + 1].tphl);
    EXPECT_LT(c.points[i].tplh, c.points[i + 1].tplh);
  }
}

TEST(ChainDeck, EachModelIsCalibratedOnExactlyOnePointPerEdge) {
  const auto& c = inv1Chain();
  auto pts = chainErrors(c, nfet(), pfetHvt());
  for (auto m : allDelayModels())
    for (const char* edge : {"fall", "rise"}) {
      int cal = 0;
      for (auto& p : pts)
        if (p.model == delayModelName(m) && p.edge == edge && p.calibration) {
          ++cal;
          EXPECT_DOUBLE_EQ(p.vdd, referenceVdd(m));
          EXPECT_NEAR(*p.relError(), 0, 1e-12);
        }
      EXPECT_EQ(cal, 1) << delayModelName(m) << " " << edge;
    }
}


// A law is calibrated inside the region it claims: with the devices' threshold moved so that the
// reference VDD falls outside that region, the law calibrates nothing and predicts nothing, and
// says why; the oracle, which claims every region, still calibrates.
TEST(ChainDeck, ALawIsNotCalibratedOutsideItsRegion) {
  const auto& c = inv1Chain();
  EdgeDevice n = nfet(), p = pfetHvt();
  n.vthRegion = p.vthRegion = 1.7;  // 1.80 V is near, not super
  auto pts = chainErrors(c, n, p);
  int shockley = 0, oracleCal = 0;
  for (auto& e : pts) {
    if (e.model == "shockley") {
      ++shockley;
      EXPECT_FALSE(e.predicted) << e.vdd;
      EXPECT_FALSE(e.calibration);
      EXPECT_NE(e.reason.find("not in the super region"), std::string::npos) << e.reason;
    }
    if (e.model == "oracle" && e.calibration) ++oracleCal;
  }
  EXPECT_EQ(shockley, 2 * 5);
  EXPECT_EQ(oracleCal, 2);
  n.vthRegion = p.vthRegion = 0.2;  // 0.30 V is near, not sub
  int subLaws = 0;
  for (auto& e : chainErrors(c, n, p)) {
    if (e.model != "subthreshold" && e.model != "thesis_restored" && e.model != "subthreshold_thesis") continue;
    ++subLaws;
    EXPECT_FALSE(e.predicted) << e.model << " " << e.vdd;
  }
  EXPECT_EQ(subLaws, 3 * 2 * 5);
}

// The report's comparison section, from the files compare writes: the oracle beside the laws, the
// undefined count and the |ln| median in every row, and where each model was calibrated.
TEST(CompareSection, OracleUndefinedLogErrorAndCalibrationPoints) {
  const std::string out = test::freshDir("compare-section");
  std::vector<ErrorPoint> pts;
  auto add = [&](const std::string& model, double vdd, const std::string& region, double measured,
                 std::optional<double> predicted, bool cal) {
    ErrorPoint p;
    p.chain = "inv_1";
    p.model = model;
    p.edge = "rise";
    p.vdd = vdd;
    p.region = region;
    p.measured = measured;
    p.predicted = predicted;
    p.calibration = cal;
    p.referenceVdd = cal ? vdd : 0;
    pts.push_back(p);
  };
  add("oracle", 1.8, "super", 1e-11, 1e-11, true);
  add("oracle", 0.3, "sub", 1e-5, 2e-5, false);  // x2: |ln| 0.693
  add("shockley", 1.8, "super", 1e-11, 1e-11, true);
  add("shockley", 0.3, "sub", 1e-5, std::nullopt, false);
  fs::create_directories(out + "/errors");
  std::ofstream(out + "/errors/summary.csv") << summaryCsv(summarise(pts));
  std::ofstream(out + "/errors/points.csv") << pointsCsv(pts);
  std::string md = compareSection(out);
  EXPECT_NE(md.find("| oracle | rise | sub | 1 | 0 | 0 | 100 % | 0.693 |"), std::string::npos) << md;
  EXPECT_NE(md.find("| shockley | rise | sub | 0 | 0 | 1 |"), std::string::npos) << md;
  EXPECT_NE(md.find("- oracle: 1.8 V (rise, super)\n"), std::string::npos) << md;
  EXPECT_NE(md.find("- shockley: 1.8 V (rise, super)\n"), std::string::npos) << md;
  EXPECT_LT(md.find("| oracle | rise |"), md.find("| shockley | rise |")) << "the floor first";
  fs::remove_all(out);
}
