// The report's figures, each held against a deck of its own (templates/verify/): the energy study's
// energy per output edge, energy per operation, delay and slew per cell and corner, and its
// minimum-energy VDD; the path gates' SPICE delays. Nothing here shares a deck or measuring code
// with src/wudel/energy or the path gates; the written files are read as the report reads them.
#include <cstdio>
#include <filesystem>
#include <map>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/Text.h"
#include "wudel/verify/GateRows.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/VerifyChecks.h"
#include "wudel/verify/figures/FigureJudge.h"
#include "wudel/verify/figures/PathFigures.h"

namespace wudel {

namespace {

struct CornerDeck {
  Corner corner;
  figures::EnergyDeck deck;
  std::vector<figures::EnergyCellResult> pending;  // per configured cell, in order; deck cells by name
};

const figures::EnergyFigure* figureOf(const std::vector<figures::EnergyFigure>& figs, const std::string& cell, const Corner& c) {
  for (auto& f : figs)
    if (f.cell == cell && f.process == c.process && f.tempC == c.tempC && f.vdd == c.vdd) return &f;
  return nullptr;
}

}  // namespace

void verifyFigures(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary) {
  using namespace figures;
  std::vector<SummaryRow> rows;
  std::string csv = figuresCsvHeader();
  auto nl = CellNetlist::readFile(ctx.kit->cellNetlist());
  const std::string inv1 = "sky130_fd_sc_hd__inv_1";

  // Energy: the figures as `wudel energy` wrote them.
  std::vector<EnergyFigure> figs;
  std::vector<MinEnergyFigure> mins;
  std::string figureProblem;
  try {
    figs = readEnergyFigures(ctx.outDir + "/energy/energy.csv");
    mins = readMinEnergyFigures(ctx.outDir + "/energy/min_energy.csv");
  } catch (const std::exception& e) {
    figureProblem = e.what();
    std::fprintf(stderr, "verify: energy figures not judged: %s\n", figureProblem.c_str());
  }
  std::vector<CornerDeck> decks;
  std::vector<EnergyCellResult> results;
  for (auto& c : corners) {
    CornerDeck cd;
    cd.corner = c;
    std::vector<EnergyDeckCell> deckCells;
    double unitRise = 0, unitFall = 0;
    const std::string libPath = ctx.outDir + "/lib/" + c.name() + ".lib";
    for (auto& cell : ctx.config.cells) {
      EnergyCellResult r;
      r.corner = c;
      r.cell = shortCellName(cell);
      const EnergyFigure* f = figureProblem.empty() ? figureOf(figs, r.cell, c) : nullptr;
      r.hasFigure = f && f->flag.empty();
      r.figureFlag = !figureProblem.empty() ? figureProblem : !f ? "no row in energy/energy.csv" : f->flag;
      if (r.hasFigure) {
        r.figure = *f;
        try {
          EnergyDeckCell dc;
          dc.lib = independent::readLibraryCell(libPath, cell);
          dc.figure = *f;
          dc.netlist = &nl.cell(cell);
          for (auto& g : dc.lib.timing)
            if (!g.cellRise.empty()) {
              r.slewLo = g.cellRise.index1.front();
              r.slewHi = g.cellRise.index1.back();
              break;
            }
          if (cell == inv1)
            if (auto* a = dc.lib.pin("A")) unitRise = a->riseCapacitance, unitFall = a->fallCapacitance;
          // One output per copy: a cell with more (fa_1) would need a stated load on each.
          if (dc.lib.outputs().size() != 1)
            throw Error(std::to_string(dc.lib.outputs().size()) + " outputs; the energy deck drives one");
          deckCells.push_back(dc);
        } catch (const std::exception& e) {
          r.run.flag = e.what();
        }
      } else {
        std::fprintf(stderr, "verify: energy figure %s %s: %s\n", c.name().c_str(), r.cell.c_str(), r.figureFlag.c_str());
      }
      cd.pending.push_back(r);
    }
    if (!(unitRise > 0 && unitFall > 0)) {
      // inv_1 is not configured or has no figure: its capacitance still sets the load's meaning.
      try {
        auto inv = independent::readLibraryCell(libPath, inv1);
        if (auto* a = inv.pin("A")) unitRise = a->riseCapacitance, unitFall = a->fallCapacitance;
      } catch (const std::exception& e) {
        std::fprintf(stderr, "verify: energy figures at %s: %s\n", c.name().c_str(), e.what());
      }
    }
    if (!deckCells.empty()) {
      try {
        cd.deck = energyDeck(*ctx.kit, nl.cell(inv1), deckCells, unitRise, unitFall, c.process);
      } catch (const std::exception& e) {
        std::fprintf(stderr, "verify: energy figures at %s: %s\n", c.name().c_str(), e.what());
        for (auto& r : cd.pending)
          if (r.run.flag.empty()) r.run.flag = e.what();
      }
    }
    decks.push_back(std::move(cd));
  }
  std::vector<DeckJob> jobs;
  std::vector<size_t> jobOf;
  for (size_t i = 0; i < decks.size(); ++i)
    if (!decks[i].deck.cells.empty()) {
      jobs.push_back(decks[i].deck.cycle);
      jobs.push_back(decks[i].deck.leakage);
      jobOf.push_back(i);
    }
  auto done = jobs.empty() ? std::vector<DeckResult>{} : ctx.engine->runAll(jobs, "figures energy");
  for (size_t j = 0; j < jobOf.size(); ++j) readEnergyResults(done[2 * j + 1], done[2 * j], decks[jobOf[j]].deck);
  for (auto& cd : decks) {
    for (auto& r : cd.pending) {
      for (auto& cc : cd.deck.cells)
        if (cc.cell == r.cell) r.run = runFigures(cc);
      if (r.hasFigure && !r.run.measured)
        std::fprintf(stderr, "verify: energy figure %s %s not measured: %s\n", cd.corner.name().c_str(), r.cell.c_str(),
                     r.run.flag.c_str());
      auto jd = judgeEnergyCell(r);
      rows.insert(rows.end(), jd.rows.begin(), jd.rows.end());
      csv += jd.csv;
      for (auto& row : jd.rows) std::printf("figures %s: %.4g (bound %.4g)\n", row.name.c_str(), row.figure, row.bound);
      results.push_back(r);
    }
  }
  auto jm = judgeMinimumEnergy(mins, results);
  rows.insert(rows.end(), jm.rows.begin(), jm.rows.end());
  csv += jm.csv;

  // Path delays: the path gates' SPICE delays (verify/paths.csv) against a deck of their own.
  auto jp = verifyPathFigures(ctx, corners, summary);
  rows.insert(rows.end(), jp.rows.begin(), jp.rows.end());
  csv += jp.csv;

  writeFileAtomic(ctx.outDir + "/verify/figures.csv", csv);
  upsertSummary(summary, rows);
}

}  // namespace wudel
