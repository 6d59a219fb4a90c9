#include "wudel/kit/CellLibrary.h"

#include "wudel/util/Error.h"

namespace wudel {

std::string CellLibrary::liberty(const std::string& cornerName) const {
  return libertyDir + "/" + prefix() + cornerName + libertyExtension;
}

const std::vector<std::string>& cellLibraryNames() {
  static const std::vector<std::string> names = {"sky130_fd_sc_hd", "sky130_fd_sc_hdll"};
  return names;
}

CellLibrary cellLibrary(const std::string& pdkRoot, const std::string& name) {
  CellLibrary l;
  l.name = name;
  if (name == "sky130_fd_sc_hd") {
    const std::string ref = pdkRoot + "/sky130A/libs.ref/sky130_fd_sc_hd";
    l.spice = ref + "/spice/sky130_fd_sc_hd.spice";
    l.cdl = ref + "/cdl/sky130_fd_sc_hd.cdl";
    l.libertyDir = ref + "/lib";
    l.libertyExtension = ".lib";
    l.magDir = ref + "/mag";
    return l;
  }
  if (name == "sky130_fd_sc_hdll") {
    const std::string root = pdkRoot + "/sky130_fd_sc_hdll";
    l.cdl = root + "/cdl/sky130_fd_sc_hdll.cdl";
    l.libertyDir = root + "/nldm";
    l.libertyExtension = ".lib.gz";
    l.gds = root + "/gds/sky130_fd_sc_hdll.gds";
    return l;
  }
  throw Error("unknown cell library " + name);
}

std::string libraryOfCell(const std::string& cell) {
  for (auto& n : cellLibraryNames())
    if (cell.rfind(n + "__", 0) == 0) return n;
  return "";
}

}  // namespace wudel
