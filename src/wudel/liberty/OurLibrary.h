#pragma once
#include <string>

#include "wudel/config/Corner.h"

namespace wudel {

// A step that judges or reads our merged library of a corner first makes sure it is ours and whole:
// present, opening with the comment LibertyWriter writes ("Written by WUDEL ..."), naming the
// library mergedLibraryName(corner, cellLibrary), and parsing to its last brace. A library another tool wrote
// in its place (the kit's own, a copy from elsewhere) or a truncated one would otherwise be judged
// as if we had measured it. Throws wudel::Error naming the file and what is wrong, in one line.
void requireOurLibrary(const std::string& path, const Corner& corner, const std::string& cellLibrary = "sky130_fd_sc_hd");

}  // namespace wudel
