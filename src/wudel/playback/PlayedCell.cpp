#include "wudel/playback/PlayedCell.h"

#include <map>
#include <sstream>

#include "wudel/playback/DeviceLaw.h"
#include "wudel/util/Error.h"
#include "wudel/util/Text.h"

namespace wudel {

PlayedCell playedCell(const Subckt& kitCell, DelayModel law, bool nmos,
                      const std::function<const DeviceResult&(const Transistor&)>& fitOf) {
  PlayedCell p;
  p.cell = kitCell;
  p.cell.name = "law_" + delayModelName(law) + (nmos ? "_nfet_" : "_pfet_") + shortCellName(kitCell.name);
  std::map<std::string, const Transistor*> played;
  for (auto& t : kitCell.transistors)
    if (t.isNmos() == nmos) played[t.name] = &t;
  if (played.empty()) throw Error("playback: " + kitCell.name + " has no " + (nmos ? "nfet" : "pfet"));

  std::ostringstream o;
  o << lawSubckt(law) << "* " << kitCell.name << " with its " << (nmos ? "nfets" : "pfets") << " played by the "
    << delayModelName(law) << " law (fits of `wudel device`)\n";
  std::istringstream in(kitCell.text);
  std::string line;
  size_t replaced = 0;
  bool head = true;
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    std::string first;
    ls >> first;
    if (head) {
      // The .subckt line, renamed: ports in the kit's order.
      std::string name;
      ls >> name;
      o << first << " " << p.cell.name;
      for (std::string t; ls >> t;) o << " " << t;
      o << "\n";
      head = false;
      continue;
    }
    if (!first.empty() && first[0] == '+')
      throw Error("playback: " + kitCell.name + " has a continued netlist line, which a played cell does not rewrite");
    auto it = played.find(first);
    if (it == played.end()) {
      o << line << "\n";
      continue;
    }
    const DeviceResult& d = fitOf(*it->second);
    if (!d.ok) throw Error("playback: the fit of " + d.sweep.model + " failed: " + d.reason);
    o << lawInstance(law, *it->second, d.fits, d.sweep.wUm, d.sweep.lUm) << "\n";
    ++replaced;
  }
  if (replaced != played.size())
    throw Error("playback: " + kitCell.name + ": " + std::to_string(replaced) + " of " + std::to_string(played.size()) +
                " transistors found in its netlist text");
  p.text = o.str();
  return p;
}

}  // namespace wudel
