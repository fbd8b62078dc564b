# forge::gmid -- placeholder until its package lands.
namespace eval forge::gmid {}
package provide forge::gmid 0.1
