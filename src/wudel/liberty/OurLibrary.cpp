#include "wudel/liberty/OurLibrary.h"

#include <filesystem>
#include <fstream>

#include "wudel/kit/LibertyAst.h"
#include "wudel/liberty/LibertyWriter.h"
#include "wudel/util/Error.h"

namespace wudel {

void requireOurLibrary(const std::string& path, const Corner& corner, const std::string& cellLibrary) {
  if (!std::filesystem::is_regular_file(path)) throw Error(path + ": missing: run wudel char first");
  std::ifstream in(path);
  std::string first;
  std::getline(in, first);
  const std::string ours = "/* Written by WUDEL ";
  if (first.compare(0, ours.size(), ours) != 0) {
    if (first.size() > 60) first = first.substr(0, 60) + "...";
    throw Error(path + ": not a library WUDEL wrote (its first line is \"" + first + "\"): refused");
  }
  std::unique_ptr<LibertyGroup> lib;
  try {
    lib = parseLibertyFile(path);
  } catch (const Error& e) {
    throw Error(path + ": damaged or truncated: " + e.what());
  }
  const std::string want = mergedLibraryName(corner, cellLibrary);
  const std::string name = lib->args.empty() ? std::string("(unnamed)") : lib->args.front();
  if (lib->type != "library" || name != want)
    throw Error(path + ": " + lib->type + " " + name + " where library " + want + " belongs: refused");
}

}  // namespace wudel
