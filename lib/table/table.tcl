# forge::table -- placeholder until its package lands.
namespace eval forge::table {}
package provide forge::table 0.1
