#pragma once
#include <string>

namespace wudel {

// The source tree this binary was built from (templates/, sta/, scripts/ live there). Only
// SourceDir.cpp is compiled with the path, so that every other object is the same whichever folder
// the tree sits in, and ccache can hand a copy of the tree the objects of the original.
std::string sourceDir();

}  // namespace wudel
