#pragma once
#include <string>
#include <vector>

namespace wudel {

// Every file a deck reads through .lib/.include, followed recursively; for `.lib file section` only
// the includes of that section count. Relative paths resolve against the including file's folder.
std::vector<std::string> modelFilesRead(const std::string& deckText, const std::string& deckDir);

// sha256 of a file's content, memoised per (path, size, mtime) for the life of the process.
std::string modelFileHash(const std::string& file);
// sha256 of the files' content hashes in order (where they lie is not part of it).
std::string modelFilesHash(const std::vector<std::string>& files);

}  // namespace wudel
