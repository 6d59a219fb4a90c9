#pragma once
#include <string>

namespace wudel {

// Parallel transistors of a cell, merged for the nominal decks. A kit cell of drive 2, 4 or 8 is
// its drive-1 circuit with each transistor repeated as fingers: buf_8 writes 22 transistors that
// are 4 devices (one per stage and type), nand3_2 12 that are 6. Fingers that share model, gate,
// bulk, the pair of drain and source nodes and every instance parameter carry the same currents
// and charges at every instant, so one device with m = the finger count is the same circuit, and
// ngspice evaluates the transistor model once instead of once per finger (the model load is most
// of an NLDM deck's CPU). A finger written with drain and source swapped joins its twins only
// where nothing written on it tells drain from source (ad/as, pd/ps, nrd/nrs, sa/sb given on one
// side only or unequal); the models are symmetric then.
//
// Not for Monte Carlo: under a mismatch section each finger draws its own threshold, and m copies
// of one draw are not N draws. spice/Engine.cpp gives a deck of a mismatch section the unmerged
// netlist.

struct ParallelMerge {
  std::string text;       // the netlist with each group written once, m=N on it
  int devicesBefore = 0;  // transistors read
  int devicesAfter = 0;   // transistors written
};

// Merges within each .subckt. A transistor that already carries m= or mult=, or whose line is not
// "name drain gate source bulk model key=value..." (X or M), is written as read. Continuation lines
// (+) are joined first. Each merged device is preceded by a comment naming the fingers it stands for.
ParallelMerge mergeParallelDevices(const std::string& spiceText);

}  // namespace wudel
