#pragma once
#include <string>

namespace wudel {

// The whole file; a name ending in .gz is decompressed. Throws wudel::Error when it cannot.
std::string readFile(const std::string& path);
// Writes through a temporary file in the same folder and renames it into place, so a reader
// (or a run killed mid-write) never sees a half-written file.
void writeFileAtomic(const std::string& path, const std::string& text);
// Creates the folder (and parents); throws wudel::Error with the reason when it cannot.
void makeDirs(const std::string& path);

}  // namespace wudel
