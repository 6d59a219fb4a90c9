#include "wudel/kit/Kit.h"

#include <cstdlib>
#include <filesystem>
#include <algorithm>
#include <fstream>
#include <regex>

#include "wudel/util/Error.h"

namespace fs = std::filesystem;

namespace wudel {

Kit::Kit(std::string pdkRoot) : pdkRoot_(std::move(pdkRoot)), library_(cellLibrary(pdkRoot_, "sky130_fd_sc_hd")) {}

Kit Kit::withLibrary(const std::string& name) const {
  Kit k = *this;
  k.library_ = cellLibrary(pdkRoot_, name);
  return k;
}

Kit Kit::withSchematicNetlist(std::string path) const {
  Kit k = *this;
  k.schematicOverride_ = std::move(path);
  return k;
}

std::string Kit::combinedLib() const { return pdkRoot_ + "/sky130A/libs.tech/combined/sky130.lib.spice"; }
std::string Kit::spinit() const { return pdkRoot_ + "/sky130A/libs.tech/combined/spinit"; }
Kit Kit::withCellNetlist(std::string path) const {
  Kit k = *this;
  k.cellNetlistOverride_ = std::move(path);
  return k;
}

std::string Kit::cellNetlist() const {
  if (!cellNetlistOverride_.empty()) return cellNetlistOverride_;
  return schematicCellNetlist();
}
std::string Kit::schematicCellNetlist() const {
  if (!schematicOverride_.empty()) return schematicOverride_;
  if (library_.spice.empty())
    throw Error("kit: " + library_.name + " ships no SPICE netlist; its cells' netlist is its CDL converted by the run's netlist source");
  return library_.spice;
}
std::string Kit::cellCdl() const { return library_.cdl; }
std::string Kit::libertyDir() const { return library_.libertyDir; }
std::string Kit::shippedLiberty(const std::string& cornerName) const { return library_.liberty(cornerName); }
bool Kit::hasShippedLiberty(const std::string& cornerName) const {
  return fs::is_regular_file(shippedLiberty(cornerName));
}

std::vector<std::string> Kit::shippedCorners() const {
  const std::regex re("^" + library_.prefix() + R"(([a-z]+_n?[0-9]+C_[0-9]+v[0-9]+))" +
                      std::regex_replace(library_.libertyExtension, std::regex(R"(\.)"), R"(\.)") + "$");
  std::vector<std::string> out;
  if (!fs::is_directory(libertyDir())) return out;
  for (auto& e : fs::directory_iterator(libertyDir())) {
    std::smatch m;
    std::string f = e.path().filename().string();
    if (e.is_regular_file() && std::regex_match(f, m, re)) out.push_back(m[1]);
  }
  std::sort(out.begin(), out.end());
  return out;
}

std::vector<std::string> Kit::librarySections() const {
  std::ifstream in(combinedLib());
  if (!in) throw Error("kit: cannot read " + combinedLib());
  static const std::regex re(R"(^\s*\.lib\s+(\S+)\s*$)", std::regex::icase);
  std::vector<std::string> out;
  std::string line;
  std::smatch m;
  while (std::getline(in, line))
    if (std::regex_match(line, m, re)) out.push_back(m[1]);
  return out;
}

std::vector<std::string> Kit::processSections() const {
  std::vector<std::string> out;
  for (auto& s : librarySections())
    if (s != "mc" && s.find("_mm") == std::string::npos) out.push_back(s);
  return out;
}

void Kit::check() const {
  // sky130_fd_sc_hd's netlist and typical Liberty whatever the library: its cells drive and load
  // every deck. Another library's CDL, layout and typical Liberty besides.
  const CellLibrary hd = cellLibrary(pdkRoot_, "sky130_fd_sc_hd");
  std::vector<std::string> files = {combinedLib(), spinit(), hd.spice, hd.liberty("tt_025C_1v80")};
  if (library_.name != hd.name) files.insert(files.end(), {library_.cdl, library_.gds, library_.liberty("tt_025C_1v80")});
  for (const auto& f : files)
    if (!fs::is_regular_file(f)) throw Error("kit: missing file " + f + " (PDK_ROOT=" + pdkRoot_ + ")");
}

std::string defaultPdkRoot() {
  const char* e = std::getenv("PDK_ROOT");
  return (e && *e) ? e : "/opt/pdk";
}

}  // namespace wudel
