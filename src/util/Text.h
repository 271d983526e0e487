// ============================================================
// Text.h  Small string helpers
// ============================================================
#pragma once

#include <string>
#include <vector>

namespace cupring {

std::string trim(const std::string& text);
std::string lower(std::string text);
std::vector<std::string> split_words(const std::string& text);
std::string join(const std::vector<std::string>& words, const std::string& between);
std::string read_file(const std::string& path);
void write_file(const std::string& path, const std::string& text);
std::string format_number(double value);
int count_lines(const std::string& text, size_t end);

}  // namespace cupring
