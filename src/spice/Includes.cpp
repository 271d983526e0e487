// ============================================================
// Includes.cpp  Files a SPICE deck reads, followed recursively
// ============================================================
#include "spice/Includes.h"

#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "config/Model.h"
#include "util/Text.h"

namespace cupring {

namespace {

std::string unquote(std::string word) {
  if (word.size() >= 2 && (word.front() == '\'' || word.front() == '"') && word.back() == word.front())
    return word.substr(1, word.size() - 2);
  return word;
}

void scan(const std::string& text, const std::filesystem::path& folder, const std::string& name,
          std::vector<std::string>& files, std::set<std::string>& seen) {
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    auto words = split_words(line);
    if (words.empty()) continue;
    std::string keyword = lower(words[0]);
    bool include = (keyword == ".include" || keyword == ".inc") && words.size() >= 2;
    bool library = keyword == ".lib" && words.size() >= 3;
    if (!include && !library) continue;

    std::filesystem::path path = unquote(words[1]);
    if (path.is_relative()) path = folder / path;
    std::string key = path.lexically_normal().string();
    if (seen.count(key)) continue;
    seen.insert(key);
    std::ifstream probe(key);
    if (!probe) throw InputError(name, number, "included file not found: " + key);
    files.push_back(key);
    scan(read_file(key), path.parent_path(), key, files, seen);
  }
}

}  // namespace

std::vector<std::string> included_files(const std::string& deck_text, const std::string& deck_folder,
                                        const std::string& deck_name) {
  std::vector<std::string> files;
  std::set<std::string> seen;
  scan(deck_text, deck_folder, deck_name, files, seen);
  return files;
}

}  // namespace cupring
