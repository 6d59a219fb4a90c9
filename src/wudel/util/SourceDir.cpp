#include "wudel/util/SourceDir.h"

namespace wudel {

std::string sourceDir() { return WUDEL_SOURCE_DIR; }

}  // namespace wudel
