#include "wudel/report/MultSection.h"

#include <cstdio>
#include <filesystem>

#include "wudel/report/CsvTable.h"
#include "wudel/config/Spec.h"
#include "wudel/report/SummarySections.h"

namespace wudel {

namespace {

// c6288 in the reference documents, quoted as printed: the thesis (Subthreshold Circuit Design
// and Optimization), Table 3.2 (the thesis's process, Vth 0.63 V), and the paper (Subthreshold
// operation of the c6288 16-bit multiplier), Table 2 (the paper's process).
const char* kReference =
    "| source | VDD (V) | power (uW) | delay (ns) | power x delay |\n"
    "|---|---|---|---|---|\n"
    "| thesis Table 3.2 (the thesis's process) | 1.00 | 640 | 0.07 | 44.8 |\n"
    "| | 0.80 | 110 | 0.18 | 19.8 |\n"
    "| | 0.60 | 6.00 | 1.60 | 9.60 |\n"
    "| | 0.55 | 1.80 | 4 | 7.20 (its minimum) |\n"
    "| | 0.45 | 0.60 | 41 | 24.6 |\n"
    "| | 0.40 | 0.15 | 120 | 18.0 |\n"
    "| | 0.20 | 0.05 | 4700 | 235 |\n"
    "| paper Table 2 (the paper's process) | 1.5 | 32.8 | 0.148 | 4.839 fJ |\n"
    "| | 1.1 | 14.7 | 0.290 | 4.244 fJ |\n"
    "| | 0.6 | 1.50 | 1.50 | 2.239 fJ |\n"
    "| | 0.4 | 4.06e-3 | 49.5 | 0.2006 fJ (its minimum) |\n"
    "| | 0.2 | 1.41e-3 | 4017 | 5.63 fJ |\n";

}  // namespace

static std::string number(double v) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.4g", v);
  return buf;
}

std::string multSection(const std::string& o) {
  const std::string path = o + "/mult/mult16.csv";
  if (!std::filesystem::exists(path)) return "(not run: no mult/mult16.csv)\n";
  std::string s =
      "Our array multiplier (designs/mult.v) mapped by Yosys onto each corner's merged library and timed by "
      "OpenSTA; power from report_power with every input at activity " + number(spec().sta.activity) + " (duty " +
      number(spec().sta.duty) + ") per clock period of " + number(spec().sta.clockPeriodFactor) +
      " x the critical path; input slew and output load at the middle of the corner's inv_1 grid. "
      "Energy per operation = total power x period; power x delay = total power x critical path.\n\n";
  s += markdownTable(readCsv(path), {"corner", "cells", "critical_ns", "total_w", "leakage_w", "energy_per_op_fj",
                                     "power_delay_fj", "flag"});
  s += "\nMinimum over the VDD grid:\n\n" + markdownTable(readCsv(o + "/mult/min_energy.csv"), {});
  s += "\n4x4 check: the worst STA path that a held vector sensitises (path_rank 1 = the critical path), "
       "OpenSTA against ngspice of the whole mapped netlist at transistor level (bound " +
       boundPercent(spec().bounds.pathWorst) + "; a side input within " + boundPercent(spec().bounds.sideInputExcursion) +
       " of VDD):\n\n" +
       markdownTable(readCsv(o + "/mult/path4x4.csv"),
                     {"corner", "edge", "path_rank", "sta_critical_ns", "spice_ns", "sta_ns", "rel_error", "flag"});
  s += "\nThe reference documents' c6288 (other processes and simulators: the trend is compared, the numbers "
       "never pass marks):\n\n";
  s += kReference;
  return s;
}

}  // namespace wudel
