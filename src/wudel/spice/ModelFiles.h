#pragma once
#include <string>
#include <vector>

namespace wudel {

// Every file a deck reads through .lib/.include, followed recursively; for `.lib file section` only
// the includes of that section count. Relative paths resolve against the including file's folder.
std::vector<std::string> modelFilesRead(const std::string& deckText, const std::string& deckDir);

// sha256 of each file, memoised per (path, size, mtime) for the life of the process.
std::string modelFilesHash(const std::vector<std::string>& files);

}  // namespace wudel
