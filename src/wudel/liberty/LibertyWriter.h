#pragma once
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/config/Corner.h"
#include "wudel/kit/LibertyHeader.h"

namespace wudel {

// A whole Liberty library: the shipped header's conventions with the corner's own operating
// conditions, one delay template per table size, and one cell group per CellData (flagged
// points become comments, see writeLibertyCell).
std::string writeLibrary(const LibertyHeader& shipped, const Corner& corner, const std::vector<CellData>& cells,
                         const std::string& libraryName);

// Library names: sky130_fd_sc_hd__wudel_<corner> for the merged file and
// <cell>__wudel_<corner> for a per-cell file, so that both can be read into one OpenSTA session.
// <cell library>__wudel_<corner>: sky130_fd_sc_hd__wudel_tt_025C_1v80.
std::string mergedLibraryName(const Corner& corner, const std::string& cellLibrary = "sky130_fd_sc_hd");
// The cell library whose conventions a shipped header carries (its library name's prefix); throws
// for a name of no library CellLibrary.h knows.
std::string headerLibrary(const LibertyHeader& shipped);
std::string cellLibraryName(const std::string& cell, const Corner& corner);

// Writes outDir/lib/<corner>/<cell>.lib for every cell that was characterised and the merged
// outDir/lib/<corner>.lib holding only the cells without any flagged point. A cell below its
// functional floor gets no per-cell file (there is nothing to time), nor does a withheld cell (its
// model missed a check). Every cell left out of the merged library is appended to *leftOut as
// "<cell> <corner>: <reason>".
void writeCornerLibraries(const std::string& outDir, const LibertyHeader& shipped, const Corner& corner,
                          const std::vector<CellData>& cells, std::vector<std::string>* leftOut);

}  // namespace wudel
