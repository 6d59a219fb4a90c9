// wudel char: NLDM tables of every configured cell, arc and corner; DIR/char/tables.csv, the
// Liberty files through the writer, and the comparison against the kit's shipped corners.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <future>
#include <map>
#include <optional>
#include <sstream>

#include "wudel/char/CellArcs.h"
#include "wudel/char/DriverWaveform.h"
#include "wudel/edge/DeclaredEdge.h"
#include "wudel/char/EffectiveCapacitance.h"
#include "wudel/char/FunctionalFloor.h"
#include "wudel/char/IndexGrid.h"
#include "wudel/char/Leakage.h"
#include "wudel/char/PinCapacitance.h"
#include "wudel/char/NldmCharacteriser.h"
#include "wudel/char/OutputLimits.h"
#include "wudel/char/ShippedCompare.h"
#include "wudel/char/SubGrid.h"
#include "wudel/char/TableChecks.h"
#include "wudel/char/TablesCsv.h"
#include "wudel/util/Csv.h"
#include "wudel/cli/Command.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/LibertyWriter.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/GateRows.h"
#include "wudel/util/Text.h"

namespace wudel {

namespace {

// The header every corner's measurements follow (thresholds, derate, units): the nominal corner's.
constexpr const char* kHeaderCorner = "tt_025C_1v80";

// Requests on the shipped index points of each arc (the cell_rise table's; the kit uses one
// template per arc).
std::vector<NldmRequest> shippedRequests(const std::vector<Arc>& arcs, const Corner& c,
                                         const std::vector<ShippedTable>& shipped) {
  std::vector<NldmRequest> out;
  for (auto& a : arcs) {
    ArcTables probe;
    probe.arc = a;
    const ShippedTable* s = nullptr;
    for (auto* t : {"cell_rise", "cell_fall"})
      if (!s) s = matchShipped(shipped, probe, t);
    if (s) out.push_back({a, c, s->index1, s->index2});
  }
  return out;
}

// The shipped corners' requests, on each arc's shipped index points; run in the same deck batch as
// the configured grids so that the pool packs both (a separate phase idled one worker).
struct ShippedPlan {
  std::map<std::string, std::map<std::string, std::vector<ShippedTable>>> tables;  // corner -> cell -> tables
  std::vector<NldmRequest> requests;
  std::map<std::string, std::map<std::string, size_t>> unmatched;  // corner -> cell -> arcs the kit has no table for
};

ShippedPlan planShippedComparison(const RunContext& ctx, const std::map<std::string, std::vector<Arc>>& arcs) {
  const Kit& kit = *ctx.kit;
  ShippedPlan plan;
  for (auto& c : ctx.config.corners()) {
    if (!kit.hasShippedLiberty(c.name())) continue;
    for (auto& cell : ctx.config.cells) {
      auto& shipped = plan.tables[c.name()][cell] = readShippedTables(kit.shippedLiberty(c.name()), cell);
      auto r = shippedRequests(arcs.at(cell), c, shipped);
      plan.unmatched[c.name()][cell] = arcs.at(cell).size() - r.size();
      plan.requests.insert(plan.requests.end(), r.begin(), r.end());
    }
  }
  return plan;
}

// One netlist's tables at the shipped index points, and how they are judged.
struct ShippedSet {
  std::string netlist;                   // "plain" or "extracted": the netlist the tables were measured on
  const std::vector<ArcTables>* tables;  // in the order of the plan's requests
};

// Whether a netlist's comparison is a gate of verify/summary.csv. Plain netlists: yes, at the spec's
// shipped_median_plain. Extracted ones are judged against shipped_median_extracted in
// char/shipped_compare.csv and the report, and are no gate yet: their median misses that goal on
// the rising arcs, where the installed pfet_01v8_hvt model is slower than the kit's tables with
// or without parasitics (UNMET.md, the shipped-corner row), and a gate there would fail every run.
bool gatedNetlist(const std::string& netlist) { return netlist == "plain"; }

// `input` names the tables' input edges: "ramp" (the kit's own, the gate) or "driver" (beside it, no gate).
// Each set is judged against the spec's bound for its netlist (shipped_median_plain or
// shipped_median_extracted); the gated one (plain) writes rows char_shipped_<corner>_<cell>_<table>,
// which a run on extracted netlists keeps from its plain decks beside the extracted ones.
// Returns, for the gated set, each cell whose comparison misses its bound, with the tables that miss
// (their worst arc's median): such a cell is withheld from the libraries.
std::map<std::string, std::string> writeShippedComparison(RunContext& ctx, const ShippedPlan& plan,
                                                          const std::vector<ShippedSet>& sets, const std::string& input) {
  std::map<std::string, std::string> missed;
  const bool ramp = input == "ramp";
  std::vector<SummaryRow> rows;
  std::string csv = "netlist,corner,cell,table,worst_arc_median_rel_error,worst_arc,worst_arc_median_signed_rel_error,"
                    "pooled_median_rel_error,points,missing,bound,pass\n";
  // Our values on the kit's own index points, as tables.csv lays them out (one file per netlist and
  // input): what the medians were taken of, and what bench/shipped_corners_table.py reads beside the
  // kit's files for its findings about them.
  std::map<std::string, std::vector<CellData>> onKitIndex;
  for (auto& set : sets) {
    const bool extracted = set.netlist == "extracted";
    const double bound = extracted ? spec().bounds.shippedMedianExtracted : spec().bounds.shippedMedianPlain;
    const std::vector<ArcTables>& tables = *set.tables;
    const bool gate = ramp && gatedNetlist(set.netlist);
    for (auto& c : ctx.config.corners()) {
      auto pc = plan.tables.find(c.name());
      if (pc == plan.tables.end()) continue;
      for (auto& cell : ctx.config.cells) {
        std::vector<ArcTables> mine;
        for (size_t i = 0; i < tables.size(); ++i)
          if (tables[i].arc.cell == cell && plan.requests[i].corner.name() == c.name()) mine.push_back(tables[i]);
        const std::string base = std::string("char_shipped_") + (extracted ? "extracted_" : "") + c.name() + "_" + shortCellName(cell);
        // An arc the kit ships no table for is never compared: counted, so that it cannot pass unseen.
        if (size_t n = plan.unmatched.at(c.name()).at(cell); n && gate)
          rows.push_back(countRow(base + "_arcs_without_shipped_table", static_cast<double>(n)));
        if (mine.empty()) {
          // No tables of ours at this corner (below its functional floor, char/floor.csv): nothing compared.
          std::fprintf(stderr, "shipped %s %s: no tables of ours to compare\n", c.name().c_str(), shortCellName(cell).c_str());
          if (gate)
            for (const char* t : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
              rows.push_back(countRow(base + "_" + t + "_not_characterised", 1));
          continue;
        }
        CellData d;
        d.cell = cell;
        d.corner = c;
        d.arcs = mine;
        onKitIndex[set.netlist].push_back(std::move(d));
        const auto comparisons = compareWithShipped(cell, mine, pc->second.at(cell), bound);
        if (auto why = shippedMissReason(comparisons); gate && !why.empty()) missed[cell] = why;
        for (auto& cmp : comparisons) {
          if (gate)
            for (auto& r : shippedComparisonRows(base, cmp)) rows.push_back(r);
          char buf[360];
          std::snprintf(buf, sizeof buf, "%s,%s,%s,%s,%.5f,%s,%.5f,%.5f,%zu,%zu,%.2f,%s\n", set.netlist.c_str(), c.name().c_str(),
                        shortCellName(cell).c_str(), cmp.table.c_str(), cmp.medianRelError, csvField(cmp.worstArc).c_str(),
                        cmp.worstArcSignedMedian, cmp.pooledMedianRelError, cmp.points, cmp.missing, cmp.bound,
                        cmp.pass ? "true" : "false");
          csv += buf;
          std::printf("shipped %s %s %s (%s netlist, %s inputs): median |rel err| of the worst arc %.1f %% (%s), of all arcs' %zu points %.1f %%%s\n",
                      c.name().c_str(), shortCellName(cell).c_str(), cmp.table.c_str(), set.netlist.c_str(), input.c_str(),
                      100 * cmp.medianRelError, cmp.worstArc.c_str(), cmp.points, 100 * cmp.pooledMedianRelError,
                      !gate ? (cmp.pass ? " (beside the gate)" : " (beside the gate, misses its bound)") : cmp.pass ? "" : "  FAIL");
        }
      }
    }
  }
  writeFileAtomic(ctx.outDir + (ramp ? "/char/shipped_compare.csv" : "/char/shipped_compare_" + input + ".csv"), csv);
  for (auto& [netlist, cells] : onKitIndex)
    writeFileAtomic(ctx.outDir + "/char/shipped_index_tables_" + netlist + "_" + input + ".csv", tablesCsv(cells));
  if (!rows.empty()) upsertSummary(ctx.outDir + "/verify/summary.csv", rows);
  return missed;
}

// A shipped index read from the configured grid's tables of request `request` (its rows and columns).
struct FromGrid {
  size_t request;
  std::vector<size_t> rows, cols;
};

// The cells and NLDM requests of some corners: own grids first, then the shipped indexes that do
// not lie on them; the statics of one-output cells ride in their NLDM decks, the others' apart.
struct CornerBatch {
  std::vector<size_t> cells;  // into runChar's cells
  std::vector<NldmRequest> req;
  size_t ownRequests = 0;
  std::vector<std::pair<size_t, std::optional<FromGrid>>> shipped;  // shipped plan index, from a grid
  std::vector<std::pair<size_t, FromGrid>> shippedOwn;  // tables unlike the kit's: the grid's values
  std::vector<DriverWaveforms> waveforms;                   // driver: each corner's declared edges
  std::vector<EdgeRuleChoice> edgeChoices;                  // driver: the rule's choices behind them
  std::vector<PinCapJob> hostedJobs, ownJobs;
  std::vector<size_t> hosted, own;  // into runChar's cells, as the jobs
  std::vector<CellStatics> hostedStatics;
};

void keepStatics(CellData& d, const CellStatics& s) {
  d.pinCaps = s.caps;
  d.leakage = s.leakage.states;
  d.cellLeakage = s.leakage.cellLeakage;
}

int runChar(RunContext& ctx) {
  const Kit& kit = *ctx.kit;
  const Config& cfg = ctx.config;
  LibertyHeader h = readLibertyHeader(kit.shippedLiberty(kHeaderCorner));
  CellNetlist netlist = CellNetlist::readFile(kit.cellNetlist());
  makeDirs(ctx.outDir + "/char");
  // The cells of `cells: all_combinational` that the characteriser does not take yet, by name.
  std::string notTaken = "cell,reason\n";
  for (auto& l : cfg.leftOut) notTaken += shortCellName(l.cell) + "," + csvField(l.reason) + "\n";
  writeFileAtomic(ctx.outDir + "/char/cells_left_out.csv", notTaken);

  std::map<std::string, std::vector<PinFunction>> functions;
  std::map<std::string, std::vector<Arc>> arcs;
  for (auto& cell : cfg.cells) {
    CellArcs ca = cellArcs(netlist.cell(cell));
    functions[cell] = ca.functions;
    arcs[cell] = ca.arcs;
  }

  // The floor search and the fo4 decks that scale the grids do not depend on each other: both run
  // at once on the engine's shared ngspice slots, so that neither phase's tail idles a worker.
  auto gridsLater = std::async(std::launch::async, [&] { return cornerGrids(*ctx.engine, kit, cfg); });
  std::vector<FloorResult> floors;
  try {
    floors = findFloors(*ctx.engine, kit, netlist, cfg.cells, cfg.corners());
  } catch (...) {
    gridsLater.wait();
    throw;
  }
  writeFloorCsv(ctx.outDir, floors);

  std::vector<CellData> cells;
  for (auto& c : cfg.corners())
    for (auto& cell : cfg.cells) {
      CellData d;
      d.cell = cell;
      d.corner = c;
      d.functions = functions[cell];
      d.area = shippedCellArea(kit.shippedLiberty(kHeaderCorner), cell);
      std::string why;
      if (belowFloor(floors, cell, c, &why)) d.belowFloor = why;
      cells.push_back(std::move(d));
    }
  // A corner where no cell works would give a library of no cells: the configuration asked for a VDD
  // below every cell's functional floor, and that is said before any NLDM deck runs.
  for (auto& c : cfg.corners()) {
    std::string whys;
    size_t below = 0;
    for (auto& d : cells)
      if (d.corner.name() == c.name() && !d.belowFloor.empty()) {
        ++below;
        if (whys.empty()) whys = shortCellName(d.cell) + ": " + d.belowFloor;
      }
    if (below == cfg.cells.size()) {
      gridsLater.wait();
      std::ostringstream v;
      v << c.vdd;
      throw Error("vdd: " + v.str() + ": below the functional floor of every cell at " + c.name() + " (" + whys +
                  "; char/floor.csv has each cell's floor)");
    }
  }
  ShippedPlan shippedPlan = planShippedComparison(ctx, arcs);
  // On extracted netlists, the kit's schematic netlist on the same shipped points (ramp decks) runs
  // beside the rest on the engine's shared slots, for the comparison's plain rows.
  const Kit plainKit = kit.withCellNetlist(kit.schematicCellNetlist());
  const CellNetlist plainNetlist = cfg.netlist == "plain" ? CellNetlist{} : CellNetlist::readFile(plainKit.cellNetlist());
  std::future<std::vector<ArcTables>> plainLater;
  if (cfg.netlist != "plain" && !shippedPlan.requests.empty())
    plainLater = std::async(std::launch::async, [&] {
      return characteriseNldm(*ctx.engine, plainKit, plainNetlist, h, shippedPlan.requests, "char plain");
    });
  std::vector<ArcTables> shippedTables(shippedPlan.requests.size());
  std::vector<ArcTables> shippedOwnTables(shippedPlan.requests.size());
  const bool driverMode = cfg.inputWaveform == "driver";
  const bool byRule = cfg.declaredEdge == "rule";
  const bool gatesLoad = cfg.loadModel == "gates";
  // The kit's tables are ramps into capacitors: only tables measured so are read at its index.
  const bool kitLike = !driverMode && !gatesLoad;
  const std::string ownKind = driverMode ? (gatesLoad ? "driver" : "driver_capacitor") : "ramp_gates";
  std::map<std::string, DriverWaveforms> waveforms;  // corner -> the edges its tables were measured with
  std::vector<EdgeRuleChoice> edgeChoices;

  // Two batches of corners: those whose grid needs no fo4 delay (the reference VDD's) start as soon
  // as the floors are known, beside the fo4 decks; the others once the fo4 delays have scaled theirs.
  auto plan = [&](const std::map<std::string, CornerGrid>& grids) {
    CornerBatch b;
    for (size_t i = 0; i < cells.size(); ++i) {
      auto g = grids.find(cells[i].corner.name());
      if (g == grids.end()) continue;
      auto& d = cells[i];
      if (d.belowFloor.empty() && !g->second.flag.empty()) d.belowFloor = "no index grid: " + g->second.flag;
      b.cells.push_back(i);
      if (!d.belowFloor.empty()) continue;
      for (auto& a : arcs[d.cell]) b.req.push_back({a, d.corner, g->second.slews, g->second.loads});
      // Pin capacitance on the corner's own middle slew and lightest load (a slow cell needs a slow
      // ramp), and leakage per input state. A one-output cell's are measured at the end of its NLDM
      // deck at that corner (one model load less); a cell with more outputs keeps pin_cap.sp,
      // which loads every output.
      const CornerGrid& cg = g->second;
      PinCapJob job{d.cell, d.corner, sideInputsFromArcs(arcs[d.cell]), {cg.slews[cg.slews.size() / 2], cg.loads.front()}};
      bool oneOutput = cellPins(netlist.cell(d.cell)).outputs.size() == 1;
      (oneOutput ? b.hostedJobs : b.ownJobs).push_back(job);
      (oneOutput ? b.hosted : b.own).push_back(i);
    }
    b.ownRequests = b.req.size();
    // A shipped index that lies on the configured grid of the same arc and corner (the
    // configurations hold the shipped points and their midpoints) is read from that grid's tables:
    // the comparison then judges the values our library holds, and no second deck runs.
    for (size_t n = 0; n < shippedPlan.requests.size(); ++n) {
      const NldmRequest& s = shippedPlan.requests[n];
      if (!grids.count(s.corner.name())) continue;
      std::optional<FromGrid> from;
      for (size_t i = 0; i < b.ownRequests && !from; ++i) {
        const Arc& a = b.req[i].arc;
        if (a.cell != s.arc.cell || a.relatedPin != s.arc.relatedPin || a.pin != s.arc.pin || a.when != s.arc.when ||
            b.req[i].corner.name() != s.corner.name())
          continue;
        auto rows = gridPositions(b.req[i].slews, s.slews), cols = gridPositions(b.req[i].loads, s.loads);
        if (rows && cols) from = FromGrid{i, *rows, *cols};
      }
      // The kit declares ramp inputs into capacitors: with driver edges or receiving gates on the
      // grid, the kit's index runs with ramps into capacitors too, and the grid's own values go
      // beside them in shipped_compare_<kind>.csv.
      if (!kitLike && from) b.shippedOwn.push_back({n, *from});
      if (!kitLike) from.reset();
      if (!from) b.req.push_back(s);
      b.shipped.push_back({n, from});
    }
    return b;
  };
  std::map<size_t, std::vector<NldmRequest>> tableRequests;  // cell index -> its arcs' requests, edges and loads attached
  auto collect = [&](const CornerBatch& b, const std::vector<ArcTables>& tables) {
    size_t run = b.ownRequests;
    for (auto& [n, from] : b.shipped)
      shippedTables[n] = from ? subTables(tables.at(from->request), from->rows, from->cols) : tables.at(run++);
    for (auto& [n, from] : b.shippedOwn) shippedOwnTables[n] = subTables(tables.at(from.request), from.rows, from.cols);
    for (auto& w : b.waveforms) waveforms.emplace(w.corner.name(), w);
    edgeChoices.insert(edgeChoices.end(), b.edgeChoices.begin(), b.edgeChoices.end());
    size_t k = 0;
    for (size_t i : b.cells)
      if (cells[i].belowFloor.empty())
        for (size_t n = 0; n < arcs[cells[i].cell].size(); ++n) {
          tableRequests[i].push_back(b.req.at(k));
          cells[i].arcs.push_back(tables.at(k++));
        }
    for (size_t n = 0; n < b.hosted.size(); ++n) keepStatics(cells[b.hosted[n]], b.hostedStatics.at(n));
  };

  std::map<std::string, CornerGrid> early;
  for (auto& c : cfg.corners())
    if (auto g = gridWithoutFo4(cfg, c)) early[c.name()] = *g;
  CornerBatch first = plan(early);
  auto firstLater = std::async(std::launch::async, [&] {
    // The load first: the rule that chooses the declared edge judges it with the tables' own load.
    // The receivers' unit decks are fillers (Engine.h): held, they would wait for a batch that
    // cannot start before them.
    ctx.engine->releaseFillers();
    if (gatesLoad)
      attachReceiverLoads(*ctx.engine, kit, netlist, h, first.req, first.ownRequests,
                          receiverUnitJobs(first.req, first.ownRequests));
    if (driverMode && byRule) {
      auto d = attachDeclaredEdges(*ctx.engine, kit, netlist, h, first.req, first.ownRequests);
      first.waveforms = d.waveforms;
      first.edgeChoices = d.choices;
    } else if (driverMode) {
      first.waveforms = attachDriverEdges(*ctx.engine, kit, h, first.req, first.ownRequests);
    }
    return characteriseNldm(*ctx.engine, kit, netlist, h, first.req, "char", first.hostedJobs, &first.hostedStatics);
  });
  std::map<std::string, CornerGrid> grids;
  try {
    grids = gridsLater.get();
  } catch (...) {
    firstLater.wait();
    throw;
  }
  for (auto& [name, g] : early) grids.erase(name);
  CornerBatch second = plan(grids);
  std::vector<PinCapJob> ownJobs = first.ownJobs;
  ownJobs.insert(ownJobs.end(), second.ownJobs.begin(), second.ownJobs.end());
  std::vector<size_t> own = first.own;
  own.insert(own.end(), second.own.begin(), second.own.end());
  // rise_capacitance / fall_capacitance as the receiving gate presents them (EffectiveCapacitance.h):
  // one pin_cap_eff.sp deck per characterised cell and corner, on the statics job's slew; the values
  // replace the charge values of the statics decks, which stay in char/pin_capacitance.csv beside them.
  std::vector<PinCapJob> effJobs;
  std::vector<size_t> eff;  // into cells, as effJobs
  for (const CornerBatch* b : {&first, &second}) {
    effJobs.insert(effJobs.end(), b->hostedJobs.begin(), b->hostedJobs.end());
    effJobs.insert(effJobs.end(), b->ownJobs.begin(), b->ownJobs.end());
    eff.insert(eff.end(), b->hosted.begin(), b->hosted.end());
    eff.insert(eff.end(), b->own.begin(), b->own.end());
  }
  // Cells with more outputs have their own statics decks, independent of the NLDM decks: they run
  // beside them on the same slots, as fillers (Engine.h) that start after the NLDM decks in flight
  // and never while one waits. So do the delay-equivalent capacitance decks.
  if (!ownJobs.empty() || !effJobs.empty()) ctx.engine->holdFillers();
  auto secondLater = std::async(std::launch::async, [&] {
    struct Release {
      Engine& e;
      ~Release() { e.releaseFillers(); }
    } release{*ctx.engine};
    // The load first: the rule that chooses the declared edge judges it with the tables' own load.
    // The receivers' unit decks are fillers (Engine.h): held, they would wait for a batch that
    // cannot start before them.
    ctx.engine->releaseFillers();
    if (gatesLoad)
      attachReceiverLoads(*ctx.engine, kit, netlist, h, second.req, second.ownRequests,
                          receiverUnitJobs(second.req, second.ownRequests));
    if (driverMode && byRule) {
      auto d = attachDeclaredEdges(*ctx.engine, kit, netlist, h, second.req, second.ownRequests);
      second.waveforms = d.waveforms;
      second.edgeChoices = d.choices;
    } else if (driverMode) {
      second.waveforms = attachDriverEdges(*ctx.engine, kit, h, second.req, second.ownRequests);
    }
    return characteriseNldm(*ctx.engine, kit, netlist, h, second.req, "char", second.hostedJobs, &second.hostedStatics);
  });
  std::vector<CellStatics> ownStatics;
  std::vector<std::vector<EffectivePinCap>> effCaps;
  try {
    if (!ownJobs.empty()) ownStatics = measurePinCapAndLeakage(*ctx.engine, kit, netlist, h, ownJobs);
    if (!effJobs.empty()) effCaps = measureEffectiveCapacitance(*ctx.engine, kit, netlist, h, effJobs);
  } catch (...) {
    firstLater.wait();
    secondLater.wait();
    throw;
  }
  std::vector<ArcTables> firstTables, secondTables;
  try {
    firstTables = firstLater.get();
  } catch (...) {
    secondLater.wait();
    throw;
  }
  secondTables = secondLater.get();
  collect(first, firstTables);
  collect(second, secondTables);
  for (size_t n = 0; n < own.size(); ++n) keepStatics(cells[own[n]], ownStatics.at(n));
  std::string capCsv = pinCapacitanceCsvHeader();
  for (size_t n = 0; n < eff.size(); ++n) {
    CellData& d = cells[eff[n]];
    capCsv += pinCapacitanceCsvRows(shortCellName(d.cell), d.corner.name(), effJobs[n].setup.slewNs, d.pinCaps, effCaps.at(n));
    applyEffectiveCapacitance(d.pinCaps, effCaps.at(n));
  }
  writeFileAtomic(ctx.outDir + "/char/pin_capacitance.csv", capCsv);

  writeFileAtomic(ctx.outDir + "/char/tables.csv", tablesCsv(cells));
  if (driverMode && byRule) writeFileAtomic(ctx.outDir + "/char/edge_rule.csv", edgeRuleCsv(edgeChoices));
  else std::filesystem::remove(ctx.outDir + "/char/edge_rule.csv");

  // max_capacitance per output pin by the spec's rule, searched with each arc's own table request.
  std::vector<LimitJob> limitJobs;
  for (auto& [i, reqs] : tableRequests)
    if (!cells[i].arcs.empty()) limitJobs.push_back({&cells[i], reqs});
  measureOutputLimits(*ctx.engine, kit, netlist, h, limitJobs);
  writeFileAtomic(ctx.outDir + "/char/limits.csv", limitsCsv(cells));
  for (auto& d : cells)
    for (auto& l : d.limits)
      std::printf("limits %s %s %s: max_transition %g ns, max_capacitance %s\n", d.corner.name().c_str(),
                  shortCellName(d.cell).c_str(), l.pin.c_str(), l.maxTransitionNs,
                  l.maxCapacitancePf ? (std::to_string(*l.maxCapacitancePf) + " pF (" + l.setBy + ")").c_str()
                                     : ("none: " + l.flag).c_str());

  // Delays and transitions are counted apart, and transitions that fall with load where the input
  // ramp sets them (TableChecks.h: slew >= 2x the transition) apart again: measured here, a21oi_2
  // B1->Y at 0.35 V and 367 us slew falls 108.9 -> 106.8 us over the load row; the kit's own
  // libraries show the same in the same regime. Those are listed, not failed; any other fall fails.
  size_t delayViolations = 0, transitionViolations = 0, rampRows = 0;
  std::string checks, ramp;
  for (auto& d : cells)
    for (auto& a : d.arcs)
      for (auto& [name, t] : a.tables) {
        std::string where = d.cell + " " + d.corner.name() + " " + a.arc.relatedPin + "->" + a.arc.pin + " ";
        if (name.find("transition") == std::string::npos) {
          for (auto& v : loadMonotonicityViolations(t, name)) checks += where + v + "\n", ++delayViolations;
          continue;
        }
        auto tv = transitionLoadViolations(t, name);
        for (auto& v : tv.other) checks += where + v + "\n", ++transitionViolations;
        for (auto& v : tv.rampDominated) ramp += where + v + "\n", ++rampRows;
      }
  writeFileAtomic(ctx.outDir + "/char/load_monotonicity.txt",
                  (checks.empty() ? std::string("no violations\n") : checks) +
                      "\n# transitions falling with load where the input ramp sets them (slew >= 2x transition), listed, "
                      "not failed: " + std::to_string(rampRows) + "\n" + ramp);
  upsertSummary(ctx.outDir + "/verify/summary.csv",
                {countRow("char_delay_rises_with_load_violations", static_cast<double>(delayViolations)),
                 countRow("char_transition_rises_with_load_violations", static_cast<double>(transitionViolations))});
  std::printf("char: %zu delay and %zu transition load-monotonicity violations; %zu ramp-dominated transition "
              "falls listed in char/load_monotonicity.txt\n",
              delayViolations, transitionViolations, rampRows);

  // Every input pin names the edges its tables were measured with (normalized_driver_waveform), and
  // the library the load they were measured into.
  for (auto& d : cells) {
    d.loadModel = cfg.loadModel;
    if (d.arcs.empty() || d.arcs.front().tables.empty()) continue;
    if (driverMode) {
      auto w = waveforms.find(d.corner.name());
      if (w == waveforms.end()) continue;
      d.driverWaveforms = driverWaveformTables(w->second, h);
      if (byRule)
        for (auto& t : d.driverWaveforms) t.notes = edgeRuleNotes(edgeChoices, d.corner.name(), t.name == driverWaveformName(true));
      d.driverWaveformRise = driverWaveformName(true);
      d.driverWaveformFall = driverWaveformName(false);
    } else {
      d.driverWaveforms = {rampWaveformTable(d.arcs.front().tables.begin()->second.index1, h)};
      d.driverWaveformRise = d.driverWaveformFall = "ramp";
    }
  }
  // The shipped-corner comparison before any library is written: a cell whose median misses the
  // plain-netlist bound is withheld from every corner's libraries (its rows fail the proof as well).
  // On extracted netlists the plain netlists' tables at the same shipped points go beside them, with
  // their own bound and rows (the kit's schematic netlist, the same ramp decks).
  std::vector<ShippedSet> sets = {{cfg.netlist, &shippedTables}};
  std::vector<ArcTables> plainTables;
  if (plainLater.valid()) {
    plainTables = plainLater.get();
    sets.insert(sets.begin(), ShippedSet{"plain", &plainTables});
  }
  const auto missed = writeShippedComparison(ctx, shippedPlan, sets, "ramp");
  if (!kitLike) writeShippedComparison(ctx, shippedPlan, {{cfg.netlist, &shippedOwnTables}}, ownKind);
  for (auto& d : cells)
    if (auto m = missed.find(d.cell); m != missed.end())
      d.withheld = "withheld: its shipped-corner median misses the spec's " +
                   std::to_string(static_cast<int>(std::lround(100 * spec().bounds.shippedMedianPlain))) +
                   " % on plain netlists: " + m->second;

  std::map<std::string, std::vector<CellData>> byCorner;
  for (auto& d : cells) byCorner[d.corner.name()].push_back(d);
  std::vector<std::string> leftOut;
  // A corner the kit ships takes that file's header (its operating conditions, its own defines such
  // as ss's clk_width), the others the typical one's; the thresholds and derate are the same in all
  // sixteen (tests/shipped_corners_test.cpp), so the tables were measured by the header they carry.
  for (auto& [name, list] : byCorner) {
    const Corner& c = list.front().corner;
    if (kit.hasShippedLiberty(c.name()))
      writeCornerLibraries(ctx.outDir, readLibertyHeader(kit.shippedLiberty(c.name())), c, list, &leftOut);
    else
      writeCornerLibraries(ctx.outDir, h, c, list, &leftOut);
  }
  std::string left;
  for (auto& l : leftOut) {
    std::fprintf(stderr, "char: left out of the merged library: %s\n", l.c_str());
    left += l + "\n";
  }
  writeFileAtomic(ctx.outDir + "/char/left_out.txt", left);
  return 0;
}

const CommandRegistrar reg({"char", "NLDM tables of every cell, arc and corner, and the shipped-corner comparison",
                            "Writes DIR/char/tables.csv (every point, measured or flagged), DIR/char/floor.csv,\n"
                            "DIR/char/pin_capacitance.csv (charge and delay-equivalent pin capacitance),\n"
                            "DIR/char/shipped_compare.csv, DIR/char/load_monotonicity.txt, DIR/char/limits.csv (the max_capacitance\n"
                            "search), DIR/lib/<corner>/<cell>.lib\n"
                            "and DIR/lib/<corner>.lib, and rows of DIR/verify/summary.csv.",
                            runChar, 30});

}  // namespace
}  // namespace wudel
